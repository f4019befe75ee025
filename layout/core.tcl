# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# every coordinate below is in Magic's internal units of 5 nm
snap internal
set out build/layout

# place a kit device by its generator at x y and flatten it into the edit cell; returns its bounding box
proc device {name generator x y args} {
    box $x $y $x $y
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bounds [box values]
    flatten -doinplace $name
    select clear
    return $bounds
}

# bounds of one layer's paint inside a box, or nothing
proc area {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

# a transistor of nf fingers, each w wide, in its own guard ring or in none; gate contacts below for an
# nfet and above for a pfet, or the other way round when inward, and never interleaved, since the
# stubs pass below them; returns the device's bounds, the contacts of its sources and drains, its gate
# contact and its ring's
proc mos {name model x y w l nf guard inward} {
    if {[string match *pfet* $model]} {
        set bounds [device $name $model $x $y w $w l $l nf $nf min_allc 0 guard $guard topc [expr {!$inward}] botc $inward]
        set contact pdiffc
    } else {
        set bounds [device $name $model $x $y w $w l $l nf $nf min_allc 0 guard $guard topc $inward botc [expr {!$inward}]]
        set contact ndiffc
    }
    lassign $bounds x1 y1 x2 y2
    set inset [expr {$guard ? 80 : 0}]
    set inner [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    set terminals [dict create bounds $bounds s {} d {}]

    # the diffusion stripes alternate source and drain, one contact column of 34 units each
    lassign [area $contact {*}$inner] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 34) / $nf}]
    for {set i 0} {$i <= $nf} {incr i} {
        set left [expr {$cx1 + $i * $pitch}]
        dict lappend terminals [expr {$i % 2 ? "d" : "s"}] [list $left $cy1 [expr {$left + 34}] $cy2]
    }
    dict set terminals g [area polycont {*}$inner]

    # the generator leaves the fingers' gate contacts apart, so bars of poly, li and met1 join them
    if {$nf > 1} {
        lassign [dict get $terminals g] gx1 gy1 gx2 gy2
        foreach {layer grow_x grow_y} {poly 10 16 li 0 0 metal1 12 6} {
            box [expr {$gx1 - $grow_x}] [expr {$gy1 - $grow_y}] [expr {$gx2 + $grow_x}] [expr {$gy2 + $grow_y}]
            paint $layer
        }
    }
    dict set terminals ring [list [expr {$x1 + 36}] [expr {$y1 + 36}] [expr {$x1 + 70}] [expr {$y2 - 36}]]
    return $terminals
}

# a vertical met1 stub from a contact to a met2 track at height y, with its via; returns its x
proc stub {contact y} {
    lassign $contact x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    box [expr {$x - 17}] [expr {min($y, $y1)}] [expr {$x + 17}] [expr {max($y, $y2)}]
    paint metal1
    box [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint via1
    return $x
}

# the ring's tap reached through one li to met1 contact at its lower or upper left corner
proc tie {ring y} {
    lassign $ring x1 y1 x2 y2
    if {$y > $y2} {set corner [expr {$y2 - 34}]} else {set corner $y1}
    box [expr {$x1 - 12}] [expr {$corner - 12}] [expr {$x2 + 12}] [expr {$corner + 46}]
    paint metal1
    box $x1 $corner $x2 [expr {$corner + 34}]
    paint viali
    return [stub [list $x1 $corner $x2 [expr {$corner + 34}]] $y]
}

# a horizontal met2 track
proc track {y x1 x2} {
    box [expr {$x1 - 26}] [expr {$y - 14}] [expr {$x2 + 26}] [expr {$y + 14}]
    paint metal2
}

# track heights by net and channel, from rows of channel, first height, step and nets in order
proc stack {channels} {
    set tracks [dict create]
    foreach {channel y step nets} $channels {
        foreach net $nets {
            dict set tracks $net $channel $y
            incr y $step
        }
    }
    return $tracks
}

# a vertical met3 strap joining tracks at the heights given, with a via on each
proc strap {x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    box [expr {$x - 37}] [expr {$low - 37}] [expr {$x + 37}] [expr {$high + 37}]
    paint metal3
    foreach y $heights {
        box [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
        paint via2
    }
}

# strap positions by net, one step apart from x
proc columns {x nets {step 150}} {
    set straps [dict create]
    foreach net $nets {
        dict set straps $net $x
        incr x $step
    }
    return $straps
}

# a port label on a shape already drawn in the top cell
proc pin {net layer x y} {
    name $net $layer $x $y
    port make
}

# a label that names an inner net for the benches' probes, without making it a port
proc name {net layer x y} {
    box $x $y [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
}

# a port, or with kind name a probe label, at the net's first via on its track in the channel
proc mark {tracks vias net channel {kind pin}} {
    set x [lindex [dict get $vias "$net $channel"] 0]
    $kind $net metal2 [expr {$x - 10}] [expr {[dict get $tracks $net $channel] - 10}]
}

proc integrator_cap {} {
    # one column of four units, both plates joined by the generator; the met3 bottom plate goes to ramp
    lassign [device xmim sky130_fd_pr__cap_mim_m3_1 0 0 w 15.3 l 15.3 nx 1 ny 4] x1 y1 x2 y2

    # labels on the upper unit, top inside its plate, bottom on the met3 rim to its right
    pin top met4 [expr {$x1 + 400}] [expr {$y2 - 400}]
    pin bottom met3 [expr {$x2 - 150}] [expr {$y2 - 400}]
}

# one transistor given as name model w l drain gate source, w as the finger width and count (6x4) for
# several fingers, and source as a list of nets for a series stack whose fingers share a gate; each
# source and drain is stubbed to its net's track in the channel named middle and the gate to the one
# in the channel named outer, or the other way round when flipped
proc place {name model w l drain gate source x y middle outer guard flip} {
    upvar tracks tracks vias vias
    lassign [split ${w}x1 x] w nf
    set terminals [mos $name $model $x $y $w $l $nf $guard $flip]
    if {$flip} {lassign [list $outer $middle] sides gates} else {lassign [list $middle $outer] sides gates}
    foreach {terminal nets} [list s $source d $drain] {
        set contacts [dict get $terminals $terminal]
        if {[llength $nets] == 1} {set nets [lrepeat [llength $contacts] $nets]}
        foreach contact $contacts net $nets {
            dict lappend vias "$net $sides" [stub $contact [dict get $tracks $net $sides]]
        }
    }
    dict lappend vias "$gate $gates" [stub [dict get $terminals g] [dict get $tracks $gate $gates]]

    # a dummy's source and drain vias sit closer than metal spacing, so they are joined
    if {$source eq $drain} {
        lassign [lrange [dict get $vias "$source $sides"] end-1 end] left right
        set height [dict get $tracks $source $sides]
        box [expr {$left - 32}] [expr {$height - 32}] [expr {$right + 32}] [expr {$height + 32}]
        paint metal1
        paint metal2
    }
    return $terminals
}

# a row of transistors side by side from x, each in its own guard ring tied to the ring net's track
# in the outer channel; returns the x of the vias by net and channel
proc row {devices x y middle outer tracks ring vias {inward {}}} {
    foreach {name model w l drain gate source} $devices {
        set terminals [place $name $model $w $l $drain $gate $source $x $y $middle $outer 1 [expr {$name in $inward}]]
        dict lappend vias "$ring $outer" [tie [dict get $terminals ring] [dict get $tracks $ring $outer]]

        # the next ring starts where this one's bounds end
        lassign [dict get $terminals bounds] x1 - x2 -
        set x [expr {$x2 + $x - $x1}]
    }
    return $vias
}

# a matched row in one guard ring, its end fingers dummies; the ring starts at x
proc group {devices x y middle outer tracks ring vias} {
    set pfet [string match *pfet* [lindex $devices 1]]
    set x [expr {$x + 160}]
    set first {}
    foreach {name model w l drain gate source} $devices {
        set bounds [dict get [place $name $model $w $l $drain $gate $source $x $y $middle $outer 0 0] bounds]
        if {$first eq {}} {set first $bounds}
        set x [expr {[lindex $bounds 2] + 60 + $x - [lindex $bounds 0]}]
    }

    # ring contacts 85 units outside the devices' diffusion and poly, a pfet's well 36 inside its bounds
    lassign $first x1 y1 - y2
    set x2 [lindex $bounds 2]
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set half_w [expr {($x2 - $x1 + 1) / 2 + 85 - ($pfet ? 36 : 0)}]
    set half_h [expr {($y2 - $y1 + 1) / 2 + 85 - ($pfet ? 36 : 0)}]
    if {$pfet} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        box [expr {$cx - $half_w - 53}] [expr {$cy - $half_h - 53}] [expr {$cx + $half_w + 53}] [expr {$cy + $half_h + 53}]
        paint nwell
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    box $cx $cy $cx $cy
    sky130::guard_ring [expr {$half_w / 100.0}] [expr {$half_h / 100.0}] [dict merge $sky130::ruleset $types]
    set left [list [expr {$cx - $half_w - 17}] [expr {$cy - $half_h - 17}] [expr {$cx - $half_w + 17}] [expr {$cy + $half_h + 17}]]
    dict lappend vias "$ring $outer" [tie $left [dict get $tracks $ring $outer]]
    return $vias
}

# each net's tracks, reaching its strap where it has one, and the straps, with more heights to reach
# given by net in extra
proc wire {tracks vias straps {extra {}}} {
    set heights $extra
    dict for {key xs} $vias {
        lassign $key net channel
        set y [dict get $tracks $net $channel]
        if {[dict exists $straps $net]} {
            lappend xs [dict get $straps $net]
            dict lappend heights $net $y
        }
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    dict for {net ys} $heights {strap [dict get $straps $net] $ys}
}

proc reset_switch {} {
    # met2 tracks in four channels: nfet gates below the nfets, nfet sources and drains above them,
    # pfet sources and drains below the pfets, pfet gates above them
    # sum runs between vss and int_ref in both inner channels, so that no gate drive lies beside it
    set tracks [stack {
        below -400 -120 {vss pulse por gate_p gate_n}
        lower 3000  120 {gate_p gate_n vss sum int_ref mid ramp}
        upper 4000  120 {gate_p gate_n int_ref sum vss mid ramp norx vdd}
        above 7700  120 {pulse por gate_p gate_n vdd}
    }]

    # nfets: the nor and inverter of the gate drive, then the switch; outer gate halves as two fingers
    set vias [row {
        xnnor1 sky130_fd_pr__nfet_01v8     1  0.15 gate_p pulse  vss
        xnnor2 sky130_fd_pr__nfet_01v8     1  0.15 gate_p por    vss
        xninv sky130_fd_pr__nfet_01v8     2  0.15 gate_n gate_p vss
        xnguard sky130_fd_pr__nfet_01v8     1  0.15 mid    gate_p int_ref
        xninner sky130_fd_pr__nfet_01v8_lvt 4  0.15 sum    gate_n mid
        xndummy sky130_fd_pr__nfet_01v8_lvt 2  0.15 sum    gate_p sum
        xnouter1 sky130_fd_pr__nfet_01v8_lvt 10 0.15 mid   gate_n ramp
        xnouter2 sky130_fd_pr__nfet_01v8_lvt 10 0.15 mid   gate_n ramp
    } 0 0 lower below $tracks vss {}]
    set vias [row {
        xpnor1 sky130_fd_pr__pfet_01v8     2  0.15 norx   pulse  vdd
        xpnor2 sky130_fd_pr__pfet_01v8     2  0.15 gate_p por    norx
        xpinv sky130_fd_pr__pfet_01v8     4  0.15 gate_n gate_p vdd
        xpinner sky130_fd_pr__pfet_01v8_lvt 8  0.35 sum    gate_p mid
        xpdummy sky130_fd_pr__pfet_01v8_lvt 4  0.35 sum    gate_n sum
        xpouter1 sky130_fd_pr__pfet_01v8_lvt 10 0.35 mid   gate_p ramp
        xpouter2 sky130_fd_pr__pfet_01v8_lvt 10 0.35 mid   gate_p ramp
        xpouter3 sky130_fd_pr__pfet_01v8_lvt 10 0.35 mid   gate_p ramp
        xpouter4 sky130_fd_pr__pfet_01v8_lvt 10 0.35 mid   gate_p ramp
    } 0 5200 upper above $tracks vdd $vias]

    # straps joining the channels, the control inputs left of the rows and the rest right of them,
    # sum between int_ref and vss before the capacitor and away from pulse
    set straps [dict merge [columns -300 {pulse por} -150] [columns 3800 {gate_p gate_n vdd mid ramp int_ref sum vss}]]

    # the quiet tracks run past both ends of sum's
    set start [expr {min([lindex [dict get $vias "sum lower"] 0], [lindex [dict get $vias "sum upper"] 0]) - 100}]
    set end [expr {[dict get $straps sum] + 100}]
    foreach key {{vss lower} {int_ref lower} {vss upper} {int_ref upper}} {
        dict lappend vias $key $start $end
    }

    # 650 fF from sum to vss: bottom plate on the vss strap in met3, top plate to the sum strap in met4
    lassign [device xcomp sky130_fd_pr__cap_mim_m3_1 [expr {[dict get $straps vss] + 450}] 0 w 17.8 l 17.8] x1 y1 x2 y2
    set low [expr {$y1 + 600}]
    box [dict get $straps vss] [expr {$low - 37}] [expr {$x1 + 20}] [expr {$low + 37}]
    paint metal3
    set centre [expr {($x1 + $x2) / 2}]
    set high [expr {$y2 + 300}]
    box [expr {$centre - 100}] [expr {$y2 - 400}] [expr {$centre + 100}] [expr {$high + 100}]
    paint metal4
    set x_sum [dict get $straps sum]
    box [expr {$x_sum - 100}] [expr {$high - 100}] [expr {$centre + 100}] [expr {$high + 100}]
    paint metal4
    box [expr {$x_sum - 45}] [expr {$high - 45}] [expr {$x_sum + 45}] [expr {$high + 45}]
    paint metal3
    box [expr {$x_sum - 38}] [expr {$high - 38}] [expr {$x_sum + 38}] [expr {$high + 38}]
    paint via3
    wire $tracks $vias $straps [dict create vss $low sum $high]

    # ports on the tracks, and the gate drive named for the test-mode bench
    foreach {net channel} {sum lower ramp lower int_ref lower pulse below por below vdd above vss below} {
        mark $tracks $vias $net $channel
    }
    mark $tracks $vias gate_n below name
}

proc input_mirror {} {
    # met2 channels, each given by its first track, step and nets in order: gates below and drains above
    # the upper devices' row, the same for the row of lower devices, switches and generator nfets, then
    # drains below and gates above the generator pfets
    # vss lies between the mirror's tracks and the phase generator's, and 5.7 um separate the upper drains
    # from the generator's gate tracks. swap beside in (1.5 fF) and phase_b near y (0.25 fF) had moved
    # 0.5 to 2 fC into out at each exchange, alternating in sign.
    set tracks [stack {
        upper_gates  -400  -120 {in vss}
        upper_drains 5700   120 {in out x y vss}
        lower_gates  8400  -120 {in vss phase_a phase_b swap swap_n nora norb delaya delayb}
        lower_drains 11500  120 {a b x y vss swap_n phase_a phase_b nora norb delaya delayb}
        pfet_drains  14300 -120 {vdd swap_n nora_stack nora delaya phase_a norb_stack norb delayb phase_b}
        pfet_gates   15500  120 {vdd swap phase_b nora swap_n phase_a norb delaya delayb}
    }]

    # upper devices as eight fingers each, in ABBA order between dummies
    set upper {xdupper1 sky130_fd_pr__nfet_01v8_lvt 23 4 vss vss vss}
    set finger 0
    foreach {name drain source} [lrepeat 4 xm2 in x xm4 out y xm4 out y xm2 in x] {
        lappend upper $name[incr finger] sky130_fd_pr__nfet_01v8_lvt 23 4 $drain in $source
    }
    lappend upper xdupper2 sky130_fd_pr__nfet_01v8_lvt 23 4 vss vss vss
    set vias [row $upper 0 0 upper_drains upper_gates $tracks vss {}]

    # lower devices as two fingers each about a common centroid, the switches between them with phase_a
    # outside and their tops level with the lower devices', then the phase generator
    # The switches sit there to keep the midpoints' wiring short. Each fF on a or b adds about 0.01 fC
    # to the exchange charge at 20 nA, ff and 125 C, which has the least margin.
    set vias [row {
        xdlower1 sky130_fd_pr__nfet_01v8_lvt 10.37 9   vss     vss     vss
        xma1     sky130_fd_pr__nfet_01v8_lvt 10.37 9   a       in      vss
        xmb1     sky130_fd_pr__nfet_01v8_lvt 10.37 9   b       in      vss
    } 0 8900 lower_drains lower_gates $tracks vss $vias]
    set vias [row {
        xsax     sky130_fd_pr__nfet_01v8     4    0.15 a       phase_a x
        xsbx     sky130_fd_pr__nfet_01v8     4    0.15 b       phase_b x
        xsay     sky130_fd_pr__nfet_01v8     4    0.15 a       phase_b y
        xsby     sky130_fd_pr__nfet_01v8     4    0.15 b       phase_a y
    } 6576 10174 lower_drains lower_gates $tracks vss $vias]
    set vias [row {
        xmb2     sky130_fd_pr__nfet_01v8_lvt 10.37 9   b       in      vss
        xma2     sky130_fd_pr__nfet_01v8_lvt 10.37 9   a       in      vss
        xdlower2 sky130_fd_pr__nfet_01v8_lvt 10.37 9   vss     vss     vss
        xnswap   sky130_fd_pr__nfet_01v8     0.42 0.15 swap_n  swap    vss
        xnnora1  sky130_fd_pr__nfet_01v8     0.42 0.15 nora    swap    vss
        xnnora2  sky130_fd_pr__nfet_01v8     0.42 0.15 nora    phase_b vss
        xndelaya sky130_fd_pr__nfet_01v8     0.42 1    delaya  nora    vss
        xndrivea sky130_fd_pr__nfet_01v8     0.42 0.15 phase_a delaya  vss
        xnnorb1  sky130_fd_pr__nfet_01v8     0.42 0.15 norb    swap_n  vss
        xnnorb2  sky130_fd_pr__nfet_01v8     0.42 0.15 norb    phase_a vss
        xndelayb sky130_fd_pr__nfet_01v8     0.42 1    delayb  norb    vss
        xndriveb sky130_fd_pr__nfet_01v8     0.42 0.15 phase_b delayb  vss
    } 8264 8900 lower_drains lower_gates $tracks vss $vias]
    set vias [row {
        xpswap   sky130_fd_pr__pfet_01v8     0.84 0.15 swap_n     swap    vdd
        xpnora1  sky130_fd_pr__pfet_01v8     0.84 0.15 nora_stack swap    vdd
        xpnora2  sky130_fd_pr__pfet_01v8     0.84 0.15 nora       phase_b nora_stack
        xpdelaya sky130_fd_pr__pfet_01v8     0.84 1    delaya     nora    vdd
        xpdrivea sky130_fd_pr__pfet_01v8     0.84 0.15 phase_a    delaya  vdd
        xpnorb1  sky130_fd_pr__pfet_01v8     0.84 0.15 norb_stack swap_n  vdd
        xpnorb2  sky130_fd_pr__pfet_01v8     0.84 0.15 norb       phase_a norb_stack
        xpdelayb sky130_fd_pr__pfet_01v8     0.84 1    delayb     norb    vdd
        xpdriveb sky130_fd_pr__pfet_01v8     0.84 0.15 phase_b    delayb  vdd
    } 14800 14700 pfet_drains pfet_gates $tracks vdd $vias]

    # the mirror's straps left of the rows, the phase generator's right of them
    set x 0
    dict for {key xs} $vias {
        set x [tcl::mathfunc::max $x {*}$xs]
    }
    set straps [dict merge [columns -300 {in x y vss} -150] \
        [columns [expr {$x + 300}] {swap swap_n phase_a phase_b nora norb delaya delayb vdd}]]
    wire $tracks $vias $straps

    # ports on the tracks, inner nets named for the bench's probes
    foreach {net channel} {in upper_gates out upper_drains swap lower_gates vdd pfet_gates vss upper_gates} {
        mark $tracks $vias $net $channel
    }
    foreach {net channel} {a lower_drains b lower_drains x upper_drains y upper_drains phase_a lower_gates phase_b lower_gates} {
        mark $tracks $vias $net $channel name
    }
}

# bounds of everything drawn so far
proc bounds {} {
    select top cell
    set values [box values]
    select clear
    return $values
}

# numbered instance names for repeated units, so that every device of a row has its own name
proc unique {devices} {
    set named {}
    set counts [dict create]
    foreach {name model w l drain gate source} $devices {
        dict incr counts $name
        lappend named "${name}_[dict get $counts $name]" $model $w $l $drain $gate $source
    }
    return $named
}

# the units of two matched halves as A B B A A B B A ..., so that both have their centroid in the middle
proc centroid {count a b} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {lappend units {*}$a} else {lappend units {*}$b}
    }
    return $units
}

proc integrator_ota {} {
    # met2 tracks in four channels: nfet gates below the nfets, nfet sources and drains above them,
    # pfet sources and drains below the pfets, pfet gates and wells above them
    set tracks [stack {
        below -400  -120 {vss ncas nref mirror copy}
        lower 3000   120 {vss ncas nref mirror pcas fold1 fold2 out}
        upper 4400   120 {ncas nref mirror pcas fold1 fold2 out vdd ibias tail top1 top2}
        above 13000  120 {pcas vdd ibias tail inp inn}
    }]

    # nfets: bias diodes, the sinks in one ring between dummies, then the cascodes, each pair of halves
    # as A B B A
    set vias [row {
        xnnc sky130_fd_pr__nfet_01v8 0.5 5 ncas ncas vss
        xnnr sky130_fd_pr__nfet_01v8 1   4 nref nref vss
        xnpc sky130_fd_pr__nfet_01v8 1   4 pcas nref vss
    } 0 0 lower below $tracks vss {}]
    lassign [bounds] - - x2 -
    set sinks [list xdsink1 sky130_fd_pr__nfet_01v8 4 0.8 vss vss vss]
    lappend sinks {*}[centroid 4 \
        {xnsink1 sky130_fd_pr__nfet_01v8 4 0.8 fold1 mirror vss} \
        {xnsink2 sky130_fd_pr__nfet_01v8 4 0.8 fold2 mirror vss}]
    lappend sinks xdsink2 sky130_fd_pr__nfet_01v8 4 0.8 vss vss vss
    set vias [group [unique $sinks] $x2 0 lower below $tracks vss $vias]
    lassign [bounds] - - x2 -
    set cascodes [centroid 4 \
        {xncas1 sky130_fd_pr__nfet_01v8 8 1 mirror ncas fold1} \
        {xncas2 sky130_fd_pr__nfet_01v8 8 1 out ncas fold2}]
    set vias [row [unique $cascodes] [expr {$x2 + 60}] 0 lower below $tracks vss $vias]

    # the copy of the input current, its gate from the mirror's input
    lassign [bounds] - - x2 -
    set vias [row {
        xncopy sky130_fd_pr__nfet_01v8_lvt 7x2 4.5 fold1 copy vss
    } [expr {$x2 + 60}] 0 lower below $tracks vss $vias]

    # pfets on vdd: bias, tail, sources and their cascodes
    set pfets {
        xpref sky130_fd_pr__pfet_01v8 4   2 ibias ibias vdd
        xpnc  sky130_fd_pr__pfet_01v8 2   2 ncas  ibias vdd
        xpnr  sky130_fd_pr__pfet_01v8 2   2 nref  ibias vdd
        xppc  sky130_fd_pr__pfet_01v8 0.5 4 pcas  pcas  vdd
    }
    for {set i 0} {$i < 4} {incr i} {
        lappend pfets xptail sky130_fd_pr__pfet_01v8 32.5 2 tail ibias vdd
    }
    lappend pfets {*}[centroid 4 \
        {xptop1 sky130_fd_pr__pfet_01v8 25 4 top1 ibias vdd} \
        {xptop2 sky130_fd_pr__pfet_01v8 25 4 top2 ibias vdd}]
    lappend pfets {*}[centroid 4 \
        {xpcas1 sky130_fd_pr__pfet_01v8 8 0.5 mirror pcas top1} \
        {xpcas2 sky130_fd_pr__pfet_01v8 8 0.5 out pcas top2}]
    set vias [row [unique $pfets] 0 5400 upper above $tracks vdd $vias]

    # the input pair in one ring and a well of its own, tied to the tail, past the well spacing
    lassign [bounds] - - x2 -
    set pair [list xdpin1 sky130_fd_pr__pfet_01v8_lvt 20 0.5 tail tail tail]
    lappend pair {*}[centroid 16 \
        {xpin1 sky130_fd_pr__pfet_01v8_lvt 20 0.5 fold1 inp tail} \
        {xpin2 sky130_fd_pr__pfet_01v8_lvt 20 0.5 fold2 inn tail}]
    lappend pair xdpin2 sky130_fd_pr__pfet_01v8_lvt 20 0.5 tail tail tail
    set vias [group [unique $pair] [expr {$x2 + 600}] 5400 upper above $tracks tail $vias]

    # straps right of the rows
    lassign [bounds] - - x2 -
    set straps [columns [expr {$x2 + 400}] {vss ncas nref mirror pcas fold1 fold2 out vdd ibias tail}]
    wire $tracks $vias $straps

    # ports on their tracks
    foreach {net channel} {inp above inn above out lower ibias above copy below vdd above vss below} {
        mark $tracks $vias $net $channel
    }
}

proc comparator {} {
    # met2 tracks at 1.5 times the metal pitch: nfet gates and the vss ring below the nfets, their
    # sources and drains above them, pfet sources and drains below the pfets, pfet gates and the vdd
    # ring above them. second and sense take the tracks nearest the rows.
    set tracks [stack {
        below -400 -180 {sense nbias vss inp inn turn drive}
        lower 1600  180 {second nbias vss tail near far turn feedback drive out}
        upper 3800  180 {ibias vdd nbias turn near far drive out second}
        above 7620  180 {sense ibias vdd near far drive}
    }]

    # the input pair as two fingers each in the order a b b a, between dummies in one ring, with
    # the loads and mirrors above it in mirrored order, so both sides see the same neighbours. The
    # first inverter is turned over, so that second stays in the inner channels. Their wiring set the
    # delay at 0.1 V/us when second also reached both outer channels.
    set vias [row {
        xmb2 sky130_fd_pr__nfet_01v8     1   1    nbias    nbias    vss
        xmt  sky130_fd_pr__nfet_01v8     5.5x2 1    tail     nbias    vss
    } 0 0 lower below $tracks vss {}]
    lassign [bounds] - - x2 -
    set vias [group {
        xdpair1 sky130_fd_pr__nfet_01v8_lvt 2 0.5 vss  vss vss
        xm1a    sky130_fd_pr__nfet_01v8_lvt 2 0.5 near inp tail
        xm2a    sky130_fd_pr__nfet_01v8_lvt 2 0.5 far  inn tail
        xm2b    sky130_fd_pr__nfet_01v8_lvt 2 0.5 far  inn tail
        xm1b    sky130_fd_pr__nfet_01v8_lvt 2 0.5 near inp tail
        xdpair2 sky130_fd_pr__nfet_01v8_lvt 2 0.5 vss  vss vss
    } $x2 0 lower below $tracks vss $vias]
    lassign [bounds] - - x2 -
    set vias [row {
        xm7  sky130_fd_pr__nfet_01v8     2   1    turn     turn     vss
        xm10 sky130_fd_pr__nfet_01v8     2   1    second   turn     vss
        xm9  sky130_fd_pr__nfet_01v8     1   1    feedback nbias    vss
        xm8  sky130_fd_pr__nfet_01v8     1   0.15 second   sense    feedback
        xn10 sky130_fd_pr__nfet_01v8     0.5 0.15 sense    second   vss
        xn11 sky130_fd_pr__nfet_01v8     1   0.15 drive    sense    vss
        xn12 sky130_fd_pr__nfet_01v8     2   0.15 out      drive    vss
    } [expr {$x2 + 60}] 0 lower below $tracks vss $vias xn10]
    set vias [row {
        xmb0 sky130_fd_pr__pfet_01v8     2x2 1    ibias    ibias    vdd
        xmb1 sky130_fd_pr__pfet_01v8     2x2 1    nbias    ibias    vdd
        xm5  sky130_fd_pr__pfet_01v8_lvt 3   0.65 turn     near     vdd
        xm3  sky130_fd_pr__pfet_01v8_lvt 1   0.65 near     near     vdd
        xm3x sky130_fd_pr__pfet_01v8_lvt 0.7 0.65 near     far      vdd
        xm4x sky130_fd_pr__pfet_01v8_lvt 0.7 0.65 far      near     vdd
        xm4  sky130_fd_pr__pfet_01v8_lvt 1   0.65 far      far      vdd
        xm6  sky130_fd_pr__pfet_01v8_lvt 3   0.65 second   far      vdd
        xp10 sky130_fd_pr__pfet_01v8     1   0.15 sense    second   vdd
        xp11 sky130_fd_pr__pfet_01v8     2   0.15 drive    sense    vdd
        xp12 sky130_fd_pr__pfet_01v8     2x2 0.15 out      drive    vdd
    } 0 5920 upper above $tracks vdd $vias xp10]

    # straps near the middle of each net's vias
    set straps {ibias 797 nbias 2506 near 2943 turn 3125 vdd 3266 vss 3577 far 3727 second 4890 sense 5623 drive 6045 out 6446}
    wire $tracks $vias $straps
    foreach {net channel} {inp below inn below out lower ibias upper vdd upper vss below} {
        mark $tracks $vias $net $channel
    }
}

proc oneshot {} {
    # tracks as in the comparator. The timer's devices come first in both rows, and xmd and xcap are
    # turned over, gate to the inner channel and source and drain to the outer one, so that the timing
    # node stays off the outer channels and its strap is short. Every femtofarad there lengthens the
    # pulse by about 3%. The por inverter is turned over too, which keeps por in the inner channels
    # and its met3 strap short, inside the antenna limit at the gate of xpor_n.
    set tracks [stack {
        below -400 -180 {armed_n vss sensed expired expired_n armed trip por_n drive}
        lower 2000  180 {timer vss lower expired vdd expired_n hold foot armed_n por armed drive pulse}
        upper 4740  180 {timer starved vdd ibias sensed upper expired vss expired_n stack armed_n por armed drive pulse}
        above 10040 180 {vdd armed_n ibias sensed expired expired_n armed trip por_n drive}
    }]
    set inward {xmd xcap xpor_n xpor_p}
    set vias [row {
        xmr     sky130_fd_pr__nfet_01v8     0.42 0.5  timer     armed_n   vss
        xmd     sky130_fd_pr__nfet_01v8_lvt 0.84 2.5  sensed    timer     vss
        xns     sky130_fd_pr__nfet_01v8     0.5x2 0.15 lower    sensed    {vss expired}
        xns3    sky130_fd_pr__nfet_01v8     0.42 0.15 lower     expired   vdd
        xne     sky130_fd_pr__nfet_01v8     0.5  0.15 expired_n expired   vss
        xna3    sky130_fd_pr__nfet_01v8     1    0.15 hold      expired_n foot
        xna2    sky130_fd_pr__nfet_01v8     1    0.15 armed_n   armed     hold
        xna1    sky130_fd_pr__nfet_01v8     1    0.15 armed_n   trip      foot
        xfoot   sky130_fd_pr__nfet_01v8     2    0.15 foot      por_n     vss
        xpor_n  sky130_fd_pr__nfet_01v8     0.5  0.15 por_n     por       vss
        xnd1    sky130_fd_pr__nfet_01v8     0.75 0.15 armed     armed_n   vss
        xnd2    sky130_fd_pr__nfet_01v8     4    0.15 drive     armed     vss
        xnd3    sky130_fd_pr__nfet_01v8     6x4  0.15 pulse     drive     vss
    } 0 0 lower below $tracks vss {} $inward]
    set vias [row {
        xcap    sky130_fd_pr__pfet_01v8_lvt 1.67 1.5  vdd       timer     vdd
        xms     sky130_fd_pr__pfet_01v8     1    0.15 timer     armed_n   starved
        xmc     sky130_fd_pr__pfet_01v8     4    1    starved   ibias     vdd
        xmb0    sky130_fd_pr__pfet_01v8     4    1    ibias     ibias     vdd
        xml     sky130_fd_pr__pfet_01v8     2    0.5  sensed    ibias     vdd
        xps     sky130_fd_pr__pfet_01v8     1x2  0.15 upper     sensed    {vdd expired}
        xps3    sky130_fd_pr__pfet_01v8     0.42 0.15 upper     expired   vss
        xpe     sky130_fd_pr__pfet_01v8     1    0.15 expired_n expired   vdd
        xpa3    sky130_fd_pr__pfet_01v8     2    0.15 stack     expired_n vdd
        xpa2    sky130_fd_pr__pfet_01v8     2    0.15 stack     armed     vdd
        xpa1    sky130_fd_pr__pfet_01v8     2    0.15 armed_n   trip      stack
        xclear  sky130_fd_pr__pfet_01v8     1    0.15 armed_n   por_n     vdd
        xpor_p  sky130_fd_pr__pfet_01v8     1    0.15 por_n     por       vdd
        xpd1    sky130_fd_pr__pfet_01v8     1.5  0.15 armed     armed_n   vdd
        xpd2    sky130_fd_pr__pfet_01v8     4x2  0.15 drive     armed     vdd
        xpd3    sky130_fd_pr__pfet_01v8     6x8  0.15 pulse     drive     vdd
    } 0 7940 upper above $tracks vdd $vias $inward]

    # straps near the middle of each net's vias
    set straps {timer 583 ibias 1829 sensed 2082 expired 2793 armed_n 3258 expired_n 3426 vss 3762 vdd 4040 trip 4459 por_n 5114 armed 5264 por 5414 drive 6602 pulse 6961}
    wire $tracks $vias $straps
    foreach {net channel} {trip below por lower pulse lower ibias upper vdd lower vss below} {
        mark $tracks $vias $net $channel
    }
}

proc divider {} {
    # met2 tracks in four channels as in the reset switch: nfet gates and the vss ring below the nfets,
    # their sources and drains above them, pfet sources and drains below the pfets, pfet gates and the
    # vdd ring above them. The clk and clr inverters and the nor's clr devices are turned over, which
    # keeps both inputs in the inner channels with short straps. They reach only gates in the block, so
    # all their metal counts towards those gates' antenna ratio.
    set tracks [stack {
        below -400 -120 {vss clock_n clock master_in master_out slave_in clear_n slave_out}
        lower 700   120 {clk clock vss master_in state master_back master_out clr slave_in slave_stack slave_out q}
        upper 2140  120 {clk clock vdd master_in state master_stack master_back master_out clr slave_in slave_out q}
        above 4700  120 {vdd clock_n clock master_in master_stack master_out slave_in clear_n slave_out}
    }]

    # logic with nothing to match, so every device has a ring of its own
    # both rows follow the schematic's stages, each pfet above its nfet
    set inward {xnc1 xpc1 xnm3 xpm3 xnr1 xpr1}
    set vias [row {
        xnc1 sky130_fd_pr__nfet_01v8 0.5  0.15 clock_n     clk        vss
        xnc2 sky130_fd_pr__nfet_01v8 0.5  0.15 clock       clock_n    vss
        xnm1 sky130_fd_pr__nfet_01v8 0.42 0.15 master_in   clock_n    state
        xnm5 sky130_fd_pr__nfet_01v8 0.42 0.15 master_in   clock      master_back
        xnm4 sky130_fd_pr__nfet_01v8 0.42 0.15 master_back master_out vss
        xnm2 sky130_fd_pr__nfet_01v8 0.42 0.15 master_out  master_in  vss
        xnm3 sky130_fd_pr__nfet_01v8 0.42 0.15 master_out  clr        vss
        xnr1 sky130_fd_pr__nfet_01v8 0.42 0.15 clear_n     clr        vss
        xns1 sky130_fd_pr__nfet_01v8 0.42 0.15 slave_in    clock      master_out
        xns5 sky130_fd_pr__nfet_01v8 0.42 0.15 slave_in    clock_n    state
        xns2 sky130_fd_pr__nfet_01v8 0.84 0.15 slave_out   slave_in   slave_stack
        xns3 sky130_fd_pr__nfet_01v8 0.84 0.15 slave_stack clear_n    vss
        xns4 sky130_fd_pr__nfet_01v8 0.42 0.15 state       slave_out  vss
        xnq  sky130_fd_pr__nfet_01v8 1    0.15 q           slave_out  vss
    } 0 0 lower below $tracks vss {} $inward]
    set vias [row {
        xpc1 sky130_fd_pr__pfet_01v8 1    0.15 clock_n      clk        vdd
        xpc2 sky130_fd_pr__pfet_01v8 1    0.15 clock        clock_n    vdd
        xpm1 sky130_fd_pr__pfet_01v8 0.42 0.15 master_in    clock      state
        xpm5 sky130_fd_pr__pfet_01v8 0.42 0.15 master_in    clock_n    master_back
        xpm4 sky130_fd_pr__pfet_01v8 0.42 0.15 master_back  master_out vdd
        xpm2 sky130_fd_pr__pfet_01v8 1    0.15 master_stack master_in  vdd
        xpm3 sky130_fd_pr__pfet_01v8 1    0.15 master_out   clr        master_stack
        xpr1 sky130_fd_pr__pfet_01v8 0.84 0.15 clear_n      clr        vdd
        xps1 sky130_fd_pr__pfet_01v8 0.42 0.15 slave_in     clock_n    master_out
        xps5 sky130_fd_pr__pfet_01v8 0.42 0.15 slave_in     clock      state
        xps2 sky130_fd_pr__pfet_01v8 1    0.15 slave_out    slave_in   vdd
        xps3 sky130_fd_pr__pfet_01v8 1    0.15 slave_out    clear_n    vdd
        xps4 sky130_fd_pr__pfet_01v8 0.84 0.15 state        slave_out  vdd
        xpq  sky130_fd_pr__pfet_01v8 2    0.15 q            slave_out  vdd
    } 0 3700 upper above $tracks vdd $vias $inward]

    # straps near the middle of each net's vias, clk's and q's over their own devices
    # Each strap keeps 0.5 um from its net's via1s on the tracks it lands on, since a shorter neck of
    # track between the two vias' pads is a met2 spacing error.
    set straps {clk 40 master_back 1630 master_in 1780 clock_n 1930 clock 2080 master_stack 2480 master_out 2630 vss 2780 clr 2930 state 3080 vdd 3230 clear_n 3980 slave_in 4130 slave_out 5030 q 5800}

    # the ports' tracks run on to the block's edges, where the top cell's wiring will meet them
    lassign [bounds] left - right -
    foreach {net channel} {clk lower clr lower vss below vdd above} {
        dict lappend vias "$net $channel" [expr {$left + 26}]
    }
    foreach {net channel} {q lower vss below vdd above} {
        dict lappend vias "$net $channel" [expr {$right - 26}]
    }
    wire $tracks $vias $straps
    foreach {net channel} {clk lower clr lower q lower vdd above vss below} {
        mark $tracks $vias $net $channel
    }
}

# blocks, each written to its own GDS
set blocks {integrator_cap reset_switch input_mirror integrator_ota comparator oneshot divider}
file mkdir $out
foreach block $blocks {
    load $block -silent
    $block
    gds write $out/$block.gds
}

quit -noprompt
