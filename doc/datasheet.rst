SylChargeCounter current-to-frequency converter
===============================================

SylChargeCounter turns a 1:10,000 replica of a regulator's load current, 20 nA to 2 uA, into a square wave whose frequency is proportional to the current, and counts that wave in windows of 4096 cycles of a 1 MHz clock for the fuel gauge's charge counter. The analog core is a reset integrator on SKY130 (sky130A, 1.8 V devices). The counter is synthesised to sky130_fd_sc_hd cells.

Operation
---------

The replica current enters iin and is copied at 1:1 into the summing node sum of an integrator. The integrator's OTA holds sum at int_ref (0.4 V), so the current charges the 2 pF MIM capacitor and ramp rises from int_ref. When ramp reaches comp_ref (0.9 V) the comparator trips, and the one-shot closes the reset switch across the capacitor for about 17 ns. The reset discharges the capacitor to int_ref, and the next ramp starts. Each reset pulse toggles a divide-by-2 flip-flop, so fout is square and one fout period holds two ramps:

.. math::

   f = \frac{I}{2\,(C\,\Delta V + I\,t_d)}

C dV is 1 pC at the nominal capacitor, which gives a nominal gain of 500 kHz/uA, and t_d is the dead time of the comparator, one-shot, reset and logic, about 24 ns. The transfer bends by I t_d / (C dV), 5% at 2 uA. The bend is systematic and is removed by the two-parameter line that the fuel gauge applies, and what remains is the residual below.

The OTA sources the ramp's current in integration and in reset alike. A copy of the input current, taken from the mirror's input, feeds its output through its first fold node, so the OTA's input pair need not steer that current and sum sits at the same level at every input current. Without the copy, sum would sit I/Gm below int_ref and each ramp would take about C/Gm (6 ns) longer at 2 uA.

The input mirror is swapped. Its two ratio-setting devices change places between the input and output sides at every reset pulse, while the reset switch holds sum. One fout period therefore holds one ramp with each device on the output side, and the period averages their mismatch. The gauge must read whole fout periods, which the counter does.

While tm is high, the current at itest replaces iin and fout carries the undivided reset pulse, so the switch's on-time can be measured at the pin. The tm select is retimed on the falling edge of the pulse, so fout never carries a runt at a mode change. The first fout pulse after tm rises, or after por falls with tm high, is lengthened by this retiming, so the on-time is read from the second pulse on. por holds the reset switch closed and clears the one-shot, divider and output select.

Ports
-----

.. list-table:: Converter
   :header-rows: 1
   :widths: 14 12 30 44

   * - Port
     - Direction
     - Level
     - Use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one domain
   * - iin
     - input
     - 20 nA to 2 uA sourced in, pin at 0.17 to 0.55 V
     - replica of the regulator's load current
   * - itest
     - input
     - as iin
     - test pad, selected while tm is high
   * - tm
     - input
     - CMOS
     - test mode
   * - int_ref
     - input
     - 0.4 V through at most 1 kOhm
     - integrator reference and reset level
   * - comp_ref
     - input
     - 0.9 V through at most 1 kOhm
     - comparator threshold
   * - ibias
     - input
     - 2 uA sourced in
     - every bias current is mirrored from it
   * - por
     - input
     - CMOS, active high, at least 1 us
     - power-on reset
   * - fout
     - output
     - CMOS into 1 pF
     - divided output, or the reset pulse in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.98
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - input current
     - 0.02
     - 2
     - uA
   * - clock clk (counter)
     - 1
     - 1
     - MHz

Electrical characteristics
--------------------------

Each figure below is the worst over the runs named in its row, from the sign-off run ``signoff run signoff/converter.toml`` in the CI run of commit 2624b21 given under Sources. All ten blocks are drawn. The rows marked "extracted whole" simulate the flat extraction of the whole converter with each junction counted once, the rows on one or a few blocks simulate the blocks' own extractions, and the model's rows compare the Verilog-A model with the extracted whole. The figures kept from that run do not include the fitted gain and t_d at each corner, so those two rows come from the CI run of commit 7dfdae7, in which input_select, divider, output_mux and bias were simulated from their schematics with estimated wire loads ("extracted core"). The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V, R and C high) and ff_hot (85 C, 1.98 V, R and C low).

.. list-table::
   :header-rows: 1
   :widths: 30 26 12 12 8 12

   * - Parameter
     - Conditions
     - Value
     - Limit
     - Unit
     - Netlist
   * - gain, fitted
     - tt, ss_cold, ff_hot, at -40 C and 85 C
     - 500.4 and 500.9, 444.4 and 445.3, 567.2 and 566.9
     -
     - kHz/uA
     - extracted core, run of 7dfdae7
   * - dead time t_d, fitted
     - tt, ss_cold, ff_hot, at -40 C and 85 C
     - 24.2 and 25.3, 26.1 and 26.8, 22.5 and 24.2
     -
     - ns
     - extracted core, run of 7dfdae7
   * - dead time t_d at 2 uA
     - three corners at -40 C and 125 C, and at 1.62 and 1.98 V
     - 26.9
     - 60, stretch 30
     - ns
     - extracted whole
   * - dead time under mismatch
     - tt, 125 C, 10 samples
     - 27.1
     - 60
     - ns
     - extracted whole
   * - residual of reading after the fit
     - 20 nA to 2 uA, three corners at -40 C and 85 C
     - 0.100
     - 1
     - %
     - extracted whole
   * - residual of reading after the fit, other supply
     - 20 nA to 2 uA, ss at 1.98 V and ff at 1.62 V, -40 C and 85 C
     - 0.093
     - 1
     - %
     - extracted whole
   * - residual under mismatch
     - tt, 10 samples
     - 0.088
     - 1
     - %
     - extracted whole
   * - gain against 500 kHz/uA, before correction
     - tt, 30 samples
     - 3.00
     - 8
     - %
     - extracted whole
   * - gain drift from 27 C and 1.8 V
     - three corners, -40 and 125 C, 1.62 and 1.98 V
     - 0.42
     - 1.5
     - %
     - extracted whole
   * - gain drift under mismatch
     - tt, -40 and 125 C, 1.62 V, 10 samples
     - 0.32
     - 1.5
     - %
     - extracted whole
   * - 20 nA against the line fitted at 125 C
     - three corners at 125 C
     - 0.57
     - 5
     - %
     - extracted whole
   * - 20 nA against the line at 125 C, under mismatch
     - tt, 125 C, 30 samples
     - 0.45
     - 5
     - %
     - extracted whole
   * - sum's level at 20 nA less its level at 2 uA, while integrating
     - three corners at -40 C and 125 C
     - -0.10 to 0.49
     - -2 to 2
     - mV
     - extracted blocks
   * - frequency against I/(2 C dV) from power-on
     - 200 nA, tt
     - 0.65
     - 3
     - %
     - extracted whole
   * - frequency against I/(2 C dV) from power-on
     - 200 nA, three corners, capacitor spread included
     - 12.4
     - 15
     - %
     - extracted whole
   * - first fout edge after por
     - supply ramp, 200 nA, three corners
     - 5.6
     - 20
     - us
     - extracted whole
   * - OTA phase margin in reset
     - three corners, -40 C and 125 C
     - 65.8
     - 60 min
     - deg
     - extracted blocks
   * - integration loop phase margin
     - 20 nA and 2 uA, three corners, -40 C and 125 C
     - 66.1
     - 60 min
     - deg
     - extracted blocks
   * - test-mode pulse width against the switch gate
     - itest at 1 uA, three corners
     - 0.59
     - 5
     - ns
     - extracted whole
   * - shortest fout pulse while tm moves
     - three corners and ff at -40 C and 1.98 V, around the fall of pulse and within 2 ns of the retiming clock's fall
     - 9.1
     - 5 min
     - ns
     - extracted whole
   * - supply current
     - 2 uA, tt
     - 114.8
     - 160
     - uA
     - extracted whole
   * - comparator delay left by a + b/slope, share of the ramp's half period
     - 0.01, 0.1 and 1 V/us, three corners at -40 C and 125 C
     - 0.040
     - 0.25
     - %
     - extracted comparator
   * - model frequency against the transistors
     - worse of 200 nA and 2 uA, three corners
     - 0.526
     - 2
     - %
     - model against extracted whole
   * - model at 5 nA against its line
     - three corners at 85 C
     - 0.293
     - 5
     - %
     - model
   * - model frequency against the transistors at 20 nA
     - three corners at 125 C
     - 0.828
     - 2
     - %
     - model against extracted whole
   * - model frequency against the transistors at 10 and 60 nA
     - three corners at 125 C
     - 1.89 and 0.695
     - 2
     - %
     - model against extracted whole
   * - transistors at 5 nA against their line through 200 nA and 2 uA
     - three corners at 85 C
     - 0.313
     - 5
     - %
     - extracted whole
   * - model frequency against the transistors at 5 nA
     - three corners at 85 C
     - 0.394
     - 2
     - %
     - model against extracted whole
   * - test-mode reset period with itest at 1 uA over the normal one with iin at 2 uA
     - three corners
     - 1.950 to 1.958
     - 1.8 to 2
     -
     - extracted whole

The dead time meets the specification's 60 ns and its stretch goal of 30 ns at every corner, temperature and supply. It moves with temperature at each process corner as the table shows, from the two-point runs at 200 nA and 2 uA of ``signoff sim signoff/converter.toml deadtime --corner tt,ss_cold,ff_hot --at temp=-40,27,85,125``, as ``make records-temperature`` runs it, on commit bf7e6cd. The OTA's copy of the input current halved its change from -40 to 125 C, since the OTA's transconductance, which falls when hot, no longer enters it. The table was taken on the core with four blocks from schematics. On the drawn whole, in the run of 2624b21, t_d at 2 uA read 0.19 to 0.45 ns above the table at -40 and 125 C, and it moved from -40 to 125 C by 1.56, 1.18 and 2.14 ns at tt, ss_cold and ff_hot (design notes, The whole converter drawn).

.. list-table:: Dead time t_d at 2 uA against temperature, ns
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - tt
     - ss_cold
     - ff_hot
   * - -40 C
     - 23.6
     - 25.3
     - 22.0
   * - 27 C
     - 24.1
     - 25.8
     - 22.9
   * - 85 C
     - 24.7
     - 26.2
     - 23.6
   * - 125 C
     - 25.3
     - 26.7
     - 24.3
   * - change from -40 to 125 C
     - 1.7
     - 1.4
     - 2.3

Curves
------

The plots below were drawn from the folders of the CI run of commit 7dfdae7, on the core with four blocks from schematics. The folders of the run of 2624b21 were not kept, so the plots were not redrawn for the drawn whole, whose worst figures are those of the table above.

The transfer at the three corners at -40 C (open circles, dashed lines) and 85 C (filled circles, solid lines), with the two-parameter line fitted at each, from the transfer bench (eight currents spaced evenly in log):

.. image:: figures/transfer.png

The residual of each reading against its own corner's and temperature's line:

.. image:: figures/residual.png

The dead time from the two-point runs at 200 nA and 2 uA at -40 C and 125 C (circles, deadtime bench), and from the eight-point fit at -40 C and 85 C (squares, transfer bench):

.. image:: figures/dead_time.png

The gain against the nominal 500 kHz/uA over the 30 mismatch samples of the gain bench at tt:

.. image:: figures/gain_mismatch.png

Model
-----

model/converter.va is a Verilog-A model of the converter for system simulation, compiled by OpenVAF. It has the ports of the transistor top and six continuous states: the ramp, the comparator with hysteresis, the one-shot's latch and timer, and the two latches of the divider. Its half period is C dV / (I + I_x(I)) + t_d(I). The excess I_x is the current that sum takes beyond the mirror's line ratio. It is the open switch's draw, the same at every current, and the mirror's part, given at 5, 20 and 200 nA and 2 uA and joined by a power law between neighbouring points of the same sign (a straight line in log current where the sign changes). t_d(I) holds the comparator's delay, timed from its own threshold, as a power of the ramp's slope through its values at 1 and 0.1 V/us. The model has no defaults, and a card that leaves out a parameter stops the run. The model bench takes every parameter at each corner and temperature from runs of the drawn blocks, each from its own extraction: the capacitor, the comparator's threshold, hysteresis and delays, the one-shot's delay and width, the OTA's offset and the input step that 2 uA of output takes with the input's copy at 2 uA, the mirror's output at the four currents with sum at int_ref plus the OTA's offset, the open switch's draw, and the input pin's level. It then runs the model and the transistors, the extracted whole, at 200 nA and 2 uA and at 60, 20, 10 and 5 nA. The model needs reltol = 1e-5, trtol = 1 and a step of at most 20 ns for these figures. With the simulator's default tolerances and a 100 ns step, as in the counter's bench, its frequency at 2 uA lies 0.04% from them.

.. list-table:: Model parameters, the model bench in the clean-clone CI run of commit 7dfdae7
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - cdv (fC)
     - td + delay_fast (ns)
     - leakage, excess at 20 nA, at 125 C (pA)
   * - tt
     - 999.7
     - 23.17
     - 136.1
   * - ss_cold
     - 1125.0
     - 24.15
     - 127.8
   * - ff_hot
     - 882.8
     - 22.86
     - 152.8

These parameters come from the run of 7dfdae7 on the core with four blocks from schematics, since the figures kept from the run of 2624b21 do not include them. On the drawn whole the model's agreement with the transistors at 200 nA and 2 uA is 0.526% at worst, and the table below gives every point of agreement from the run of 2624b21, over the three corners.

.. list-table:: Model against the extracted whole, the model bench in the clean-clone CI run of commit 2624b21
   :header-rows: 1
   :widths: 34 14 14 20 18

   * - Point
     - Least (%)
     - Worst (%)
     - Corner of the worst
     - Limit (%)
   * - 200 nA and 2 uA, the worse of the two
     - 0.401
     - 0.526
     - ss_cold
     - 2
   * - 20 nA, 125 C
     - 0.742
     - 0.828
     - ff_hot
     - 2
   * - 10 nA, 125 C
     - 0.835
     - 1.889
     - ss_cold
     - 2
   * - 60 nA, 125 C
     - 0.571
     - 0.695
     - ff_hot
     - 2
   * - 5 nA, 85 C
     - 0.346
     - 0.394
     - ss_cold
     - 2

At 5 nA and 85 C the transistors lie 0.252 to 0.313% from their line through 200 nA and 2 uA over the three corners (row low_end_transistors, stretch, at most 5%), and the model 0.257 to 0.293% from its own (low_end_model), each worst at ff_hot, in the same run. At 10 nA the model is worst at ss_cold. In the run of 7dfdae7 the mirror's part of the excess changed sign between 5 and 20 nA at ss_cold, so the model joined those points by a straight line in log current there, and read 1.02% from the transistors at 10 nA. The design notes give every parameter at 27, 85 and 125 C, from an earlier run.

The model's transfer from 5 nA to 2 uA at each corner, against the line fitted to it from 20 nA up (dashed line), from ``make model-records``:

.. image:: figures/model_transfer.png

A load step from 200 nA to 2 uA at tt, each point one fout period, from the same records. The converter has no filter, so the first whole period after the step reads the new current.

.. image:: figures/load_step.png

Counter
-------

The counter (rtl/counter.sv) turns fout into one 13-bit code for each window of 4096 cycles of the 1 MHz clock, 4.096 ms. It counts the rising edges of fout in a domain clocked by fout, so no clock has to sample a signal as fast as fout. At each window end the clock domain toggles a request, which reaches the fout domain through a two-stage synchroniser. The fout edge that sees it closes the window, loads the count into a holding register and starts the next count. The acknowledge returns through a second two-stage synchroniser, and the code is then shifted out. A code saturates at 8191, about 2 MHz of fout averaged over the window.

fout stops when the load is idle, so a window end whose request is still unanswered sends a zero code and holds the request. When fout runs again, the pending code is sent as a frame of its own, late. Each window end gives exactly one frame, and below saturation the codes sum to the fout edges, so the gauge loses no charge across an idle spell. por clears every register of both domains asynchronously.

The edges of a window in which fout stops are counted in the fout domain and go out in the first code after fout runs again. If fout never resumes, those edges are never reported. With no input current at all the converter does not stop outright, since the leakage into sum keeps it running slowly. The table gives that zero-input rate of fout from the idle bench, which takes the ramp's slope over 40 us with iin open.

.. list-table:: Zero-input rate of fout
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - tt
     - ss_cold
     - ff_hot
   * - -40 C
     - 2.5 Hz
     - 2.0 Hz
     - 3.1 Hz
   * - 27 C
     - 4.2 Hz
     - 3.2 Hz
     - 6.0 Hz
   * - 85 C
     - 102 Hz
     - 78 Hz
     - 141 Hz
   * - 125 C
     - 1714 Hz
     - 1389 Hz
     - 2146 Hz

At 125 C the idle converter sends 6 to 9 counts a window, which reads as 2.8 to 4.3 nA of input. At 85 C it sends one count in two to three windows, and at 27 C and below one count in 40 or more windows, so the gauge sees a stopped fout there. The rates come from ``make records-temperature`` (``signoff sim signoff/converter.toml idle --corner tt,ss_cold,ff_hot --at temp=-40,27,85,125``) on commit bf7e6cd. Rates under 10 Hz rest on a ramp change of under 0.2 mV in the bench's 40 us and are good to about a factor of two.

.. list-table:: Counter ports
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 1 MHz clock
   * - por
     - input
     - power-on reset, active high, asynchronous
   * - fout
     - input
     - the converter's output
   * - sdo
     - output
     - serial code, MSB first, changes on the rising edge of clk
   * - frame
     - output
     - high for the 13 clk cycles of a code

.. list-table:: Frame format
   :header-rows: 1
   :widths: 30 20 50

   * - clk cycle of the frame
     - frame
     - sdo
   * - 1
     - high
     - bit 12 (MSB)
   * - 2 to 12
     - high
     - bits 11 to 1
   * - 13
     - high
     - bit 0
   * - after the frame
     - low for at least one cycle
     - low

A code reaches sdo a few fout periods after its window end, up to 300 us at 20 nA. At most two frames fall due within one frame's time (a zero and a late code, or a late code and the next window's code), and the second follows the first after one low cycle of frame.

The counter is checked by a self-checking testbench that runs the converter's Verilog-A model in ngspice and replays its fout and por, at each crossing of mid supply, into the counter in Icarus. Its eleven cases cover steady inputs of 20 nA, 200 nA and 2 uA, an overload at 5 uA past saturation, a load that goes idle inside a window and returns two or three windows later at four currents, frames that queue back to back, and por in the middle of a window. Every frame is compared with the fout edges that the model sent over that frame's window. A reset test in Icarus holds fout low through por and counts the outputs still unknown after it.

At a steady input the bench's codes after the first differ by at most two from window to window (41 41 at 20 nA, 409 409 at 200 nA and 3912 3908 at 2 uA, in ``signoff sim signoff/converter.toml counter --corner tt`` on commit bf7e6cd), which is the quantisation of a window against fout's phase. The first code is up to three edges longer, since it runs from the release of por. The model runs there on its card at tt with a 100 ns step, where its fout at 2 uA lies within 0.04% of the model bench's. The check compares each code with the model's own edges, and these codes are not a measure of the converter's gain.

The counter is placed and routed by the stock OpenROAD flow on sky130hd and timed at the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, each delay derated by 5% either way. clk is constrained at 1000 ns and fout at 100 ns, and the two domains meet only in the synchronisers and the held code.

.. list-table:: Counter results
   :header-rows: 1
   :widths: 50 20 15 15

   * - Figure
     - Value
     - Limit
     - Unit
   * - frames that differ from the edges sent (counter_bench)
     - 0
     - 0
     -
   * - outputs unknown after por (counter_reset)
     - 0
     - 0
     -
   * - routing violations, antenna nets and Magic DRC errors
     - 0
     - 0
     -
   * - worst setup or hold slack at slow and fast
     - 0.109
     - 0 min
     - ns
   * - setup slack at slow, fast
     - 7.418, 9.191
     -
     - ns
   * - hold slack at slow, fast
     - 0.598, 0.109
     -
     - ns
   * - cells besides taps and fillers, of them flip-flops
     - 297, 77
     -
     -
   * - die
     - 92.7 x 92.7
     -
     - um

The routed counter:

.. image:: layout/counter.png

Noise
-----

The figures below are an estimate from .noise, since ngspice has no periodic noise analysis. benches/noise.sp holds the input select, the mirror in one of its phases, the OTA, the capacitor, the open switch and the comparator at the integration operating point, and refers the noise at ramp to the input current. measure/noise.py sums each block's devices and weights the input-referred density by the window's average, the squared sinc of a 4096 us window, from 0.1 Hz to 10 MHz, to give the spread of one window's count. The mirror's exchange, which chops part of its flicker noise, and the noise sampled at each reset and trip are not in the estimate. At every current the spread is far below the one count of the window's quantisation.

.. list-table:: Input-referred current noise at 1 kHz and the count spread of one 4096 us window, tt
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Input
     - mirror
     - OTA
     - count spread, mirror
     - count spread, all
   * - 20 nA
     - 140 fA/rtHz
     - 8.2 fA/rtHz
     - 0.0050
     - 0.0112
   * - 200 nA
     - 434 fA/rtHz
     - 8.3 fA/rtHz
     - 0.035
     - 0.037
   * - 2 uA
     - 1608 fA/rtHz
     - 10.1 fA/rtHz
     - 0.32
     - 0.32

At ss_cold and ff_hot the spread of all sources is 0.0114 and 0.0114 counts at 20 nA, 0.039 and 0.035 at 200 nA, and 0.34 and 0.31 at 2 uA. The OTA's share, 0.010 counts at 20 nA, is its voltage noise on ramp at the window's ends, and grows with the analysis's upper frequency. The OTA's figures hold the copy of the input current, whose noise reaches the ramp only through the OTA's loop. The figures come from ``make records-temperature`` (``signoff sim signoff/converter.toml noise --corner tt,ss_cold,ff_hot``) on commit bf7e6cd.

Layout
------

All ten blocks are drawn in Magic by layout/core.tcl, and the top cell, converter, places them and draws their wires. The matched rows are common-centroid, and each has a tied-off dummy finger at either end. The OTA's input pair, the OTA's sink mirror, the comparator's pair and the bias block's copies each sit in one guard ring. The capacitor's bottom plate is on ramp. In the top cell sum runs with vss tracks on both sides, and pulse, half and trip run in met5 clear of sum and ramp. Each block and the whole pass DRC in Magic and KLayout, match their schematics in Netgen and pass Magic's antenna check. The whole is 322.1 by 208.7 um, 0.067 mm2. The pictures are drawn by ``make pictures`` from layout/core.tcl at commit 2624b21.

.. image:: layout/converter.png

The ten blocks, each to its own scale, put together from the blocks' pictures by doc/figures.py:

.. image:: figures/core.png

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Width
     - Height
     - Unit
   * - input_select
     - 20.2
     - 22.8
     - um
   * - input_mirror
     - 117.8
     - 85.3
     - um
   * - integrator_ota
     - 112.4
     - 72.7
     - um
   * - integrator_cap
     - 17.2
     - 67.6
     - um
   * - reset_switch
     - 48.6
     - 45.7
     - um
   * - comparator
     - 34.0
     - 50.4
     - um
   * - oneshot
     - 41.6
     - 67.9
     - um
   * - divider
     - 29.5
     - 34.9
     - um
   * - output_mux
     - 57.5
     - 29.0
     - um
   * - bias
     - 59.8
     - 36.6
     - um
   * - converter (the whole)
     - 322.1
     - 208.7
     - um

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Content
     - Run
   * - electrical characteristics, save the fitted gain and t_d at each corner, and the model against the extracted whole
     - ``signoff run signoff/converter.toml`` in ``.ci/run`` on a clean clone of commit 2624b21 with an empty HOME, which ended in SIGNOFF PASS on every configuration
   * - the fitted gain and t_d at each corner, the curves of the transistors, the model's parameters, and the counter and flow results
     - ``signoff run signoff/converter.toml`` in ``.ci/run`` on a clean clone of commit 7dfdae7, which ended in SIGNOFF PASS. The four counter and flow rows of the run of 2624b21 read the same
   * - dead time against temperature, zero-input rate and noise
     - ``make records-temperature`` on commit bf7e6cd
   * - the model's transfer from 5 nA to 2 uA and the load step
     - ``make model-records`` on commit bf7e6cd
   * - the counter bench's codes
     - ``signoff sim signoff/converter.toml counter --corner tt`` on commit bf7e6cd
   * - block sizes and layout pictures
     - the bounding boxes of build/layout/BLOCK.gds from ``make layout`` and the pictures from ``make pictures``, both on layout/core.tcl at commit 2624b21

The plots are drawn by ``make datasheet`` (doc/figures.py) from the sign-off run's folders and the model's records, and are committed with it. Commits bf7e6cd and 7daa377 hold the same circuits, layout and model as 7dfdae7, whose benches differ from theirs only in the split of the test-mode deck and the comparator bench's step.
