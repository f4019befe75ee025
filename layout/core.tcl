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

# a port, or with kind name a probe label, at the net's first via on its track in the channel; the
# track's span and height are kept by block and net for the top cell's wiring
proc mark {tracks vias net channel {kind pin}} {
    global block ports
    set xs [dict get $vias "$net $channel"]
    set y [dict get $tracks $net $channel]
    $kind $net metal2 [expr {[lindex $xs 0] - 10}] [expr {$y - 10}]
    dict set ports $block $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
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
    dict for {net ys} $heights {
        strap [dict get $straps $net] $ys
        dict set ::risers $::block $net [list [dict get $straps $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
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

proc input_select {} {
    # met2 tracks in three channels: nfet gates and the vss ring below the nfets, pfet gates and the
    # vdd ring above the pfets, and the sources and drains of both rows in one channel between them.
    # Each gate's nfet lies under its pfet, so one column of met1 joins their contacts. iin and itest
    # share a height, each in its own half of the block.
    set tracks [stack {
        below  -400 -180 {park tmb tm vss}
        middle 1100  180 {tm iin out park}
        above  3190  180 {tm tmb vdd}
    }]
    dict set tracks itest middle [dict get $tracks iin middle]

    # Each device has its own ring, since none is matched. The gates of iin and itest are mirrored
    # about the park load, so that both paths see the same devices and wiring. The inverter and the
    # load are turned over, which keeps vss and vdd off the middle channel.
    set inward {xinvn xinvp xparkload}
    set vias [row {
        xinvn      sky130_fd_pr__nfet_01v8 0.5 0.15 tmb  tm  vss
        xinn       sky130_fd_pr__nfet_01v8 3   1    iin  tmb out
        xparkinn   sky130_fd_pr__nfet_01v8 3   1    park tm  iin
    } 0 0 middle below $tracks vss {} $inward]
    set vias [row {
        xinvp      sky130_fd_pr__pfet_01v8 1   0.15 tmb  tm  vdd
        xinp       sky130_fd_pr__pfet_01v8 3   1    iin  tm  out
        xparkinp   sky130_fd_pr__pfet_01v8 3   1    park tmb iin
    } 0 1890 middle above $tracks vdd $vias $inward]
    # The load is one finger set down to end level with the gates. As two fingers of 3 um it parked
    # the unused pin 9 mV higher at ss_cold, since the narrower fingers have a higher threshold.
    lassign [bounds] - - x2 -
    set vias [row {
        xparkload  sky130_fd_pr__nfet_01v8_lvt 6   2    park park vss
    } [expr {$x2 + 60}] -600 middle below $tracks vss $vias $inward]
    lassign [bounds] - - x2 -
    set vias [row {
        xparktestn sky130_fd_pr__nfet_01v8 3   1    itest tmb park
        xtestn     sky130_fd_pr__nfet_01v8 3   1    out   tm  itest
    } [expr {$x2 + 60}] 0 middle below $tracks vss $vias]
    set vias [row {
        xparktestp sky130_fd_pr__pfet_01v8 3   1    itest tm  park
        xtestp     sky130_fd_pr__pfet_01v8 3   1    out   tmb itest
    } [expr {$x2 + 60}] 1890 middle above $tracks vdd $vias]

    # the select's straps left of the rows, park's between the load's drain and its right source
    set straps [columns -300 {tmb tm} -150]
    dict set straps park [expr {[lindex [dict get $vias {park below}] 0] + 229}]

    # port tracks out to the block's sides: iin and tm on the left, itest and out on the right, the
    # rails on both
    set left [expr {[dict get $straps tm] - 37 + 26}]
    lassign [bounds] - - right -
    set right [expr {$right - 26}]
    foreach {key x} [list {tm below} $left {iin middle} $left {vss below} $left {vdd above} $left \
            {itest middle} $right {out middle} $right {vss below} $right {vdd above} $right] {
        dict lappend vias $key $x
    }
    wire $tracks $vias $straps
    foreach {net channel} {tm below iin middle itest middle out middle vdd above vss below} {
        mark $tracks $vias $net $channel
    }
}

proc bias {} {
    # met2 tracks in four channels: the gates of the first group below it, and above each group its
    # sources and drains under the next group's gates and ring, so that no stub of one group crosses
    # a track of the other. No device uses vdd, which crosses the block as a bare track for the top cell.
    set tracks [stack {
        below  -400 -180 {ibias vss}
        first   820  180 {x xota xcomp xshot vss ibias}
        second 2950  180 {x xota xcomp xshot vss ibias}
        above  5070  180 {x xota xcomp xshot vss ibias ota_bias comp_bias shot_bias vdd}
    }]
    foreach {copy node pin} {in x ibias ota xota ota_bias comp xcomp comp_bias shot xshot shot_bias} {
        set lower($copy) [list x${copy}low sky130_fd_pr__nfet_01v8 2 8 $node ibias vss]
        set upper($copy) [list x${copy}high sky130_fd_pr__nfet_01v8 2x4 1 $pin ibias $node]
    }

    # The lower devices set the copies, so they are matched, as two units each about a common centroid
    # in two groups, a b c d over d c b a between dummies. The upper devices follow in a third group
    # in the order a b c d d c b a.
    set devices {}
    foreach copy {dummy in ota comp shot dummy dummy shot comp ota in dummy} {
        if {$copy eq "dummy"} {
            lappend devices xdlower sky130_fd_pr__nfet_01v8 2 8 vss vss vss
        } else {
            lappend devices {*}$lower($copy)
        }
    }
    set devices [unique $devices]
    set half [expr {[llength $devices] / 2}]
    set vias [group [lrange $devices 0 $half-1] 0 0 first below $tracks vss {}]
    set vias [group [lrange $devices $half end] 0 2130 second first $tracks vss $vias]
    set devices [list xdupper1 sky130_fd_pr__nfet_01v8 2 1 vss vss vss]
    foreach copy {in ota comp shot shot comp ota in} {
        lappend devices {*}$upper($copy)
    }
    lappend devices xdupper2 sky130_fd_pr__nfet_01v8 2 1 vss vss vss
    set vias [group [unique $devices] 0 4250 above second $tracks vss $vias]

    # straps right of the groups, and port tracks out to the block's sides: ibias on the left, the
    # copies on the right, the rails on both
    lassign [bounds] left - x2 -
    set straps [columns [expr {$x2 + 300}] {ibias vss x xota xcomp xshot}]
    set left [expr {$left + 26}]
    set right [expr {[dict get $straps xshot] + 37 - 26}]
    dict set vias {vdd above} [list $left $right]
    foreach {key x} [list {ibias above} $left {vss below} $left {vss below} $right \
            {ota_bias above} $right {comp_bias above} $right {shot_bias above} $right] {
        dict lappend vias $key $x
    }
    wire $tracks $vias $straps
    foreach {net channel} {ibias above ota_bias above comp_bias above shot_bias above vdd above vss below} {
        mark $tracks $vias $net $channel
    }
}

proc output_mux {} {
    # met2 tracks in four channels: nfet gates and the vss ring below the nfets, their sources and
    # drains above them, pfet sources and drains below the pfets, pfet gates and the vdd ring above
    # them. Each line is one height, shared by nets whose spans lie apart from left to right, which
    # holds a channel to seven tracks. The buffer's wide devices take fingers of 3.75 um, so that
    # both rows stay 5.5 um high.
    set tracks [stack {
        below -400  0 {vss}
        below -520  0 {delayed clock_n select_n}
        below -640  0 {clock}
        below -760  0 {master_in clear_n slave_in select half buffer_a buffer_b}
        below -880  0 {master_out}
        below -1000 0 {pulse fout_n}
        below -1120 0 {por}
        lower 1300  0 {vss}
        lower 1420  0 {slow clock_n master_out select_n fout_n fout}
        lower 1540  0 {clock slave_in}
        lower 1660  0 {master_in}
        lower 1780  0 {tm master_back master_stack clear_n select pulse_stack half_stack buffer_a buffer_b}
        upper 2000  0 {slow clock_n master_out select_n fout_n buffer_a buffer_b}
        upper 2120  0 {clock clear_n slave_stack slave_in mux_stack fout}
        upper 2240  0 {tm master_back select}
        upper 2360  0 {master_in}
        upper 2480  0 {vdd}
        above 4000  0 {vdd}
        above 4120  0 {delayed clock_n select_n fout_n buffer_a buffer_b}
        above 4240  0 {clock select}
        above 4360  0 {master_in clear_n slave_in}
        above 4480  0 {master_out por}
        above 4600  0 {pulse half}
    }]

    # no device needs matching, so each has its own ring, in the order of the signal: delay and
    # clock, master, slave, mux, then buffer. The pfets start 3.85 um further left, the extra length
    # of xpd1, so that from the second on each lies above its nfet. xnd2 and xpd2 are turned over,
    # gate to the inner channel, so that slow stays off the outer channels. That cut its wiring from
    # 9.5 to 6.7 fF, and the extracted retiming delay at tt from 16.0 to 14.9 ns.
    set vias [row {
        xnd1 sky130_fd_pr__nfet_01v8 0.42    0.15 slow         pulse      vss
        xnd2 sky130_fd_pr__nfet_01v8 0.42    0.15 delayed      slow       vss
        xnc1 sky130_fd_pr__nfet_01v8 0.5     0.15 clock_n      delayed    vss
        xnc2 sky130_fd_pr__nfet_01v8 0.5     0.15 clock        clock_n    vss
        xnm1 sky130_fd_pr__nfet_01v8 0.42    0.15 master_in    clock      tm
        xnm5 sky130_fd_pr__nfet_01v8 0.42    0.15 master_in    clock_n    master_back
        xnm4 sky130_fd_pr__nfet_01v8 0.42    0.15 master_back  master_out vss
        xnm2 sky130_fd_pr__nfet_01v8 0.84    0.15 master_out   master_in  master_stack
        xnm3 sky130_fd_pr__nfet_01v8 0.84    0.15 master_stack clear_n    vss
        xnr1 sky130_fd_pr__nfet_01v8 0.42    0.15 clear_n      por        vss
        xns3 sky130_fd_pr__nfet_01v8 0.42    0.15 select       por        vss
        xns2 sky130_fd_pr__nfet_01v8 0.42    0.15 select       slave_in   vss
        xns1 sky130_fd_pr__nfet_01v8 0.42    0.15 slave_in     clock_n    master_out
        xns5 sky130_fd_pr__nfet_01v8 0.42    0.15 slave_in     clock      select_n
        xns4 sky130_fd_pr__nfet_01v8 0.42    0.15 select_n     select     vss
        xna2 sky130_fd_pr__nfet_01v8 1       0.15 pulse_stack  select     vss
        xna1 sky130_fd_pr__nfet_01v8 1       0.15 fout_n       pulse      pulse_stack
        xna3 sky130_fd_pr__nfet_01v8 1       0.15 fout_n       half       half_stack
        xna4 sky130_fd_pr__nfet_01v8 1       0.15 half_stack   select_n   vss
        xnb1 sky130_fd_pr__nfet_01v8 0.6     0.15 buffer_a     fout_n     vss
        xnb2 sky130_fd_pr__nfet_01v8 1.5x2   0.15 buffer_b     buffer_a   vss
        xnb3 sky130_fd_pr__nfet_01v8 3.75x4  0.15 fout         buffer_b   vss
    } 1300 0 lower below $tracks vss {} {xnd2}]
    set vias [row {
        xpd1 sky130_fd_pr__pfet_01v8 0.42    4    slow         pulse      vdd
        xpd2 sky130_fd_pr__pfet_01v8 0.42    0.15 delayed      slow       vdd
        xpc1 sky130_fd_pr__pfet_01v8 1       0.15 clock_n      delayed    vdd
        xpc2 sky130_fd_pr__pfet_01v8 1       0.15 clock        clock_n    vdd
        xpm1 sky130_fd_pr__pfet_01v8 0.42    0.15 master_in    clock_n    tm
        xpm5 sky130_fd_pr__pfet_01v8 0.42    0.15 master_in    clock      master_back
        xpm4 sky130_fd_pr__pfet_01v8 0.42    0.15 master_back  master_out vdd
        xpm2 sky130_fd_pr__pfet_01v8 1       0.15 master_out   master_in  vdd
        xpm3 sky130_fd_pr__pfet_01v8 1       0.15 master_out   clear_n    vdd
        xpr1 sky130_fd_pr__pfet_01v8 0.84    0.15 clear_n      por        vdd
        xps3 sky130_fd_pr__pfet_01v8 1       0.15 select       por        slave_stack
        xps2 sky130_fd_pr__pfet_01v8 1       0.15 slave_stack  slave_in   vdd
        xps1 sky130_fd_pr__pfet_01v8 0.42    0.15 slave_in     clock      master_out
        xps5 sky130_fd_pr__pfet_01v8 0.42    0.15 slave_in     clock_n    select_n
        xps4 sky130_fd_pr__pfet_01v8 0.84    0.15 select_n     select     vdd
        xpa1 sky130_fd_pr__pfet_01v8 2       0.15 mux_stack    pulse      vdd
        xpa2 sky130_fd_pr__pfet_01v8 2       0.15 mux_stack    select     vdd
        xpa4 sky130_fd_pr__pfet_01v8 2       0.15 fout_n       select_n   mux_stack
        xpa3 sky130_fd_pr__pfet_01v8 2       0.15 fout_n       half       mux_stack
        xpb1 sky130_fd_pr__pfet_01v8 1.5     0.15 buffer_a     fout_n     vdd
        xpb2 sky130_fd_pr__pfet_01v8 3.75x2  0.15 buffer_b     buffer_a   vdd
        xpb3 sky130_fd_pr__pfet_01v8 3.75x10 0.15 fout         buffer_b   vdd
    } 530 2700 upper above $tracks vdd $vias {xpd2}]

    # straps near the middle of each net's vias, each 0.5 um or more from those on its tracks
    # Closer, a strap's via pad and a via's leave a notch narrower than the met2 spacing, so fout's
    # strap stands past its last via.
    set straps {vss 1135 slow 1691 delayed 2113 tm 3250 clock_n 3460 master_in 3738 master_back 3889 master_out 4100 clock 4286 pulse 4632 clear_n 5117 por 5467 vdd 6264 slave_in 6461 select 6903 select_n 7718 half 8843 fout_n 8993 buffer_a 9735 buffer_b 10333 fout 11350}

    # 35 fF from slow to vss left of the nfets: the bottom plate's met3 rim is the vss strap's foot,
    # and the top plate reaches the slow strap in met4 midway between its tracks
    lassign [device xcd sky130_fd_pr__cap_mim_m3_1 0 0 w 4 l 4] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    set high [expr {([dict get $tracks slow lower] + [dict get $tracks slow upper]) / 2}]
    box [expr {$centre - 100}] [expr {$y2 - 400}] [expr {$centre + 100}] [expr {$high + 100}]
    paint metal4
    set x_slow [dict get $straps slow]
    box [expr {$centre - 100}] [expr {$high - 100}] [expr {$x_slow + 100}] [expr {$high + 100}]
    paint metal4
    box [expr {$x_slow - 45}] [expr {$high - 45}] [expr {$x_slow + 45}] [expr {$high + 45}]
    paint metal3
    box [expr {$x_slow - 38}] [expr {$high - 38}] [expr {$x_slow + 38}] [expr {$high + 38}]
    paint via3

    # port tracks run on to the edges for the top cell's met3 and met4, but for tm's, which would
    # pass under the capacitor's met4 bar
    lassign [bounds] left - right -
    foreach {net channel edge} {pulse below left por below left vss below left vdd above left
        half above right fout lower right vss below right vdd above right} {
        dict lappend vias "$net $channel" [expr {$edge eq "left" ? $left + 26 : $right - 26}]
    }
    wire $tracks $vias $straps
    foreach {net channel} {pulse below half above tm lower por below fout lower vdd above vss below} {
        mark $tracks $vias $net $channel
    }
    mark $tracks $vias delayed below name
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

# an instance of a drawn block with its origin at x y, turned over left to right when flip is set;
# returns its bounds
proc put {block x y {flip 0}} {
    global placed
    box $x $y $x $y
    getcell $block [expr {$flip ? "h" : "0"}] child 0 0 parent $x $y
    set bounds [box values]
    select clear
    dict set placed $block [list $x $y $flip]
    return $bounds
}

# a point of a block's port track in the top cell: its middle, its low or high end in the block's
# own x, or the block's own x given; a track runs on to its net's strap
proc at {block net {where middle}} {
    global placed ports risers
    lassign [dict get $placed $block] x0 y0 flip
    lassign [dict get $ports $block $net] low high y
    if {[dict exists $risers $block $net]} {
        set x_strap [lindex [dict get $risers $block $net] 0]
        set low [expr {min($low, $x_strap)}]
        set high [expr {max($high, $x_strap)}]
    }
    switch -- $where {
        middle {set x [expr {($low + $high) / 2}]}
        low {set x $low}
        high {set x $high}
        default {set x $where}
    }
    return [list [expr {$flip ? $x0 - $x : $x0 + $x}] [expr {$y0 + $y}]]
}

# a stack of vias from met2 at a point up to met4
proc lift {point} {
    lassign $point x y
    foreach {layer half} {via2 37 metal3 50 via3 38 metal4 100} {
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# a via from met4 up to met5
proc rise {point} {
    lassign $point x y
    foreach {layer half} {metal4 160 via4 118 metal5 160} {
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# a wire on one layer through the points given as x y pairs, each leg horizontal or vertical
proc path {layer width points} {
    set half [expr {$width / 2}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq {}} break
        box [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
        paint $layer
    }
}

# a block's bounds in its own coordinates
proc extent {block} {
    load $block -silent
    select top cell
    set bounds [box values]
    select clear
    load converter -silent
    return $bounds
}

# the met3 strap of a block's net in the top cell: its x, and its low and high ends
proc riser {block net} {
    global placed risers
    lassign [dict get $placed $block] x0 y0 flip
    lassign [dict get $risers $block $net] x low high
    return [list [expr {$flip ? $x0 - $x : $x0 + $x}] [expr {$y0 + $low}] [expr {$y0 + $high}]]
}

# a via from a met2 track at a point up to a met3 pad
proc tap {point} {
    lassign $point x y
    foreach {layer half} {via2 37 metal3 50} {
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# a via from met3 at a point, a strap or a pad, up to met4
proc step {point} {
    lassign $point x y
    foreach {layer half} {metal3 50 via3 38 metal4 100} {
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# a met2 point up to met4
proc lift {point} {
    tap $point
    step $point
}

# a via from met4 up to met5
proc rise {point} {
    lassign $point x y
    foreach {layer half} {metal4 160 via4 118 metal5 160} {
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }
}

# a wire on one layer through the points given as x y pairs, each leg horizontal or vertical
proc path {layer width points} {
    set half [expr {$width / 2}]
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        box [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
        paint $layer
    }
}

# um to Magic's units
proc um {value} {
    return [expr {round($value * 200)}]
}

proc converter {} {
    # the integrator: OTA, the mirror above it with its output track over the OTA's input, the
    # capacitor right of the OTA level with its top, the switch turned over above the capacitor, so
    # that the summing node's plates of both capacitors lie within a few um of the OTA's input
    set ota [put integrator_ota 0 0]
    lassign [extent input_mirror] - mirror_bottom - -
    set mirror [put input_mirror 0 [expr {[lindex $ota 3] + 200 - $mirror_bottom}]]
    lassign [extent integrator_cap] cap_left - - cap_top
    set cap [put integrator_cap [expr {[lindex $ota 2] + 400 - $cap_left}] [expr {[lindex $ota 3] - $cap_top}]]
    lassign [extent reset_switch] - switch_bottom switch_right -
    set switch [put reset_switch [expr {[lindex $mirror 2] + 400 + $switch_right}] [expr {[lindex $ota 3] + 200 - $switch_bottom}] 1]

    # trip and timing right of the capacitor, divider above the mux at the output side, with a
    # channel of 9 um before them for pulse, por, tm and a guard
    lassign [extent comparator] comp_left comp_bottom - comp_top
    set comp [put comparator [expr {[lindex $cap 2] + 400 - $comp_left}] [expr {[lindex $ota 3] - 80 - $comp_top}]]
    lassign [extent oneshot] shot_left shot_bottom - -
    set shot_x [expr {max([lindex $comp 2] + 400, [lindex $switch 2] + 800)}]
    set shot [put oneshot [expr {$shot_x - $shot_left}] [expr {[lindex $comp 1] - $shot_bottom}]]
    set right [expr {[lindex $shot 2] + [um 9.2]}]
    lassign [extent output_mux] mux_left mux_bottom - mux_top
    set mux [put output_mux [expr {$right - $mux_left}] [expr {[lindex $comp 1] - $mux_bottom}]]
    lassign [extent divider] divider_left divider_bottom - -
    set divider [put divider [expr {$right - $divider_left}] [expr {[lindex $mux 3] + 400 - $divider_bottom}]]

    # input select left of the mirror, its output level with the mirror's input; bias under the OTA
    lassign [extent input_select] - - select_right -
    set y_sel [lindex [at input_mirror in low] 1]
    set select [put input_select [expr {[lindex $mirror 0] - 600 - $select_right}] [expr {$y_sel - [lindex [dict get $::ports input_select out] 2]}]]
    lassign [extent bias] bias_left - - bias_top
    set bias [put bias [expr {-$bias_left}] [expr {[lindex $ota 1] - 1000 - $bias_top}]]

    # layers: sum and ramp on met3 and met4 near the integrator; met4 for the other signals, met5 for
    # the few long runs that cross them and for the supplies
    # sum: the mirror's output down to the OTA's input, along its top to the capacitor's plate and
    # up to the switch's compensation plate
    lassign [at input_mirror out 18800] x_sum y_mirror
    lassign [at integrator_ota inn 18800] - y_inn
    lift [list $x_sum $y_mirror]
    lift [list $x_sum $y_inn]
    set x_plate [expr {[lindex $cap 0] + 1200}]
    path metal4 120 [list $x_sum $y_mirror $x_sum $y_inn $x_plate $y_inn $x_plate [expr {[lindex $switch 1] + 1200}]]
    # the plate's met4 reaches the capacitor's top edge only by a narrow neck, so the wire goes down
    # into the plate
    path metal4 120 [list $x_plate $y_inn $x_plate [expr {[lindex $cap 3] - 600}]]

    # vss tracks in met4 beside sum's run down from the mirror and along the OTA's top, tied to the
    # vss strap above
    set shield_left [expr {$x_sum - 300}]
    set shield_right [expr {$x_sum + 300}]
    set shield_top [expr {$y_mirror - 300}]
    set shield_end [expr {[lindex $cap 0] - 100}]
    path metal4 120 [list $shield_left $shield_top $shield_left [expr {$y_inn - 240}] $shield_end [expr {$y_inn - 240}]]
    path metal4 120 [list $shield_right $shield_top $shield_right [expr {$y_inn + 300}] [expr {$x_plate - 300}] [expr {$y_inn + 300}]]

    # ramp: the OTA's output strap to the capacitor's bottom plate and on to the comparator's input in
    # met3, and the capacitor's met4 rim over the switch's plate in met5 to the switch's ramp strap
    lassign [at integrator_ota out high] x_out y_out
    path metal3 100 [list $x_out $y_out [expr {[lindex $cap 0] + 100}] $y_out]
    lassign [at comparator inp low] x_inp y_inp
    set x_inp [expr {$x_inp + 40}]
    path metal3 100 [list [expr {[lindex $cap 2] - 200}] $y_inp $x_inp $y_inp]
    tap [list $x_inp $y_inp]
    set x_rim [expr {[lindex $cap 2] - 50}]
    lassign [riser reset_switch ramp] x_ramp - ramp_top
    set y_jump [expr {$ramp_top - 200}]
    set low [expr {[lindex $ota 3] - 1200}]
    rise [list $x_rim $low]
    path metal5 320 [list $x_rim $low $x_rim $y_jump $x_ramp $y_jump]
    rise [list $x_ramp $y_jump]
    step [list $x_ramp $y_jump]

    # sel: a met2 link from the select to the mirror's input, and down the OTA's left side and under
    # it to the copy's gate
    lassign [at input_select out high] x_select
    set x_link [expr {$x_select + 300}]
    path metal2 28 [list [expr {$x_select - 20}] $y_sel [expr {[lindex [at input_mirror in low] 0] + 100}] $y_sel]
    lift [list $x_link $y_sel]
    set copy [at integrator_ota copy]
    set y_under [expr {[lindex $ota 1] - 500}]
    lift $copy
    path metal4 120 [list $x_link $y_sel $x_link $y_under [lindex $copy 0] $y_under {*}$copy]

    # bias lines: ota_bias straight up over the OTA to its ibias track, the others along the bottom in
    # met3 between vss lines, then up to their blocks' straps
    set x_bias [expr {[lindex $bias 2] - 80}]
    lassign [at bias ota_bias $x_bias] - y_ota_bias
    set ota_ibias [at integrator_ota ibias $x_bias]
    lift [list $x_bias $y_ota_bias]
    lift $ota_ibias
    path metal4 120 [list $x_bias $y_ota_bias {*}$ota_ibias]
    set bundle_end [expr {[lindex $shot 0] + 200}]
    lassign [riser comparator ibias] x_comp_bias comp_bias_low
    lassign [riser oneshot ibias] x_shot_bias shot_bias_low
    set y_comp_bias [lindex [at bias comp_bias] 1]
    set y_shot_bias [lindex [at bias shot_bias] 1]
    foreach {net x_end} [list comp_bias $x_comp_bias shot_bias $bundle_end] {
        set y [lindex [at bias $net] 1]
        tap [list [expr {$x_bias + 40}] $y]
        path metal3 60 [list [expr {$x_bias + 40}] $y $x_end $y]
        step [list $x_end $y]
    }
    set y_comp_tap [expr {$comp_bias_low + 1200}]
    path metal4 120 [list $x_comp_bias $y_comp_bias $x_comp_bias $y_comp_tap]
    step [list $x_comp_bias $y_comp_tap]
    set y_shot_tap [expr {$shot_bias_low + 1400}]
    path metal4 120 [list $bundle_end $y_shot_bias $bundle_end $y_shot_tap $x_shot_bias $y_shot_tap]
    step [list $x_shot_bias $y_shot_tap]
    foreach y [list [expr {$y_comp_bias - 180}] [expr {$y_shot_bias + 180}]] {
        path metal3 60 [list [expr {$x_bias + 200}] $y $bundle_end $y]
    }

    # trip: the comparator's output over the one-shot's left half in met5 to its trip strap
    lassign [riser comparator out] x_comp_out comp_out_low comp_out_high
    set comp_out [list $x_comp_out [expr {($comp_out_low + $comp_out_high) / 2}]]
    step $comp_out
    rise $comp_out
    set x_trip [lindex [riser oneshot trip] 0]
    path metal5 320 [list {*}$comp_out $x_trip [lindex $comp_out 1]]
    rise [list $x_trip [lindex $comp_out 1]]
    step [list $x_trip [lindex $comp_out 1]]

    # pulse: up from the one-shot's strap, in met5 above it to the switch's strap and to the channel,
    # down the channel to the divider's clock and the mux
    set x_channel [expr {[lindex $shot 2] + [um 1.3]}]
    set y_pulse [expr {[lindex $shot 3] + [um 2.7]}]
    lassign [riser oneshot pulse] x_shot_pulse - shot_pulse_top
    set x_switch_pulse [lindex [riser reset_switch pulse] 0]
    step [list $x_shot_pulse [expr {$shot_pulse_top - 200}]]
    path metal4 120 [list $x_shot_pulse [expr {$shot_pulse_top - 200}] $x_shot_pulse $y_pulse]
    foreach x [list $x_switch_pulse $x_shot_pulse $x_channel] {
        rise [list $x $y_pulse]
    }
    step [list $x_switch_pulse $y_pulse]
    path metal5 320 [list $x_switch_pulse $y_pulse $x_channel $y_pulse]
    set divider_clock [at divider clk low]
    set mux_pulse [at output_mux pulse low]
    path metal4 120 [list $x_channel $y_pulse $x_channel [lindex $mux_pulse 1]]
    foreach point [list $divider_clock $mux_pulse] {
        lassign $point x y
        lift [list $x_channel $y]
        path metal2 28 [list $x_channel $y [expr {$x + 20}] $y]
    }

    # por: from the bottom edge up the channel to the divider and the mux, over the top of the
    # one-shot to its strap and the switch's
    set x_por [expr {$x_channel + [um 2]}]
    set y_por [expr {$y_pulse + [um 4]}]
    set bottom [expr {[lindex $bias 1] - [um 4]}]
    path metal4 120 [list $x_por $bottom $x_por $y_por]
    foreach point [list [at divider clr low] [at output_mux por low]] {
        lassign $point x y
        lift [list $x_por $y]
        path metal2 28 [list $x_por $y [expr {$x + 20}] $y]
    }
    lassign [riser oneshot por] x_shot_por - shot_por_top
    lassign [riser reset_switch por] x_switch_por
    path metal4 120 [list $x_por $y_por $x_switch_por $y_por]
    path metal4 120 [list $x_shot_por $y_por $x_shot_por [expr {$shot_por_top - 200}]]
    step [list $x_shot_por [expr {$shot_por_top - 200}]]
    step [list $x_switch_por $y_por]
    pin por metal4 [expr {$x_por - 10}] [expr {$bottom - 10}]

    # tm: from the select's track down its left side, in met5 along the bottom and up the channel
    set x_tm [expr {$x_por + [um 2]}]
    lassign [at input_select tm low] x_select_tm y_select_tm
    set x_tm_down [expr {$x_select_tm + 600}]
    set y_tm [expr {$bottom + [um 2]}]
    lift [list $x_tm_down $y_select_tm]
    path metal4 120 [list $x_tm_down $y_select_tm $x_tm_down $y_tm]
    rise [list $x_tm_down $y_tm]
    path metal5 320 [list $x_tm_down $y_tm $x_tm $y_tm]
    rise [list $x_tm $y_tm]
    # into the mux in met5 above its delay capacitor, down onto tm's strap
    # Through the capacitor's met4 bar, a tm step had moved the delayed clock's fall by 0.3 ns.
    lassign [riser output_mux tm] x_mux_tm - mux_tm_high
    set y_mux_tm [expr {$mux_tm_high - 40}]
    path metal4 120 [list $x_tm $y_tm $x_tm $y_mux_tm]
    rise [list $x_tm $y_mux_tm]
    path metal5 320 [list $x_tm $y_mux_tm $x_mux_tm $y_mux_tm]
    rise [list $x_mux_tm $y_mux_tm]
    step [list $x_mux_tm $y_mux_tm]

    # a vss track in met4 between tm and the capacitor, whose top plate faces the channel
    set x_guard [expr {$x_tm + 480}]
    path metal4 120 [list $x_guard [expr {[lindex $mux 1] - 200}] $x_guard [expr {$y_mux_tm - 400}]]

    # half: the divider's output to the mux, and in met5 above the switch to the mirror's swap track
    lassign [riser divider q] x_q q_low q_high
    set y_q [expr {($q_low + $q_high) / 2}]
    lassign [at output_mux half high] x_mux_half y_mux_half
    set x_half [expr {[lindex $divider 2] + [um 1.5]}]
    set x_half_down [expr {$x_mux_half - 300}]
    step [list $x_q $y_q]
    lift [list $x_half_down $y_mux_half]
    path metal4 120 [list $x_q $y_q $x_half_down $y_q $x_half_down $y_mux_half]
    set y_half [expr {[lindex $switch 3] + [um 5]}]
    set swap [at input_mirror swap [expr {[lindex [riser input_mirror swap] 0] - [um 3.6]}]]
    path metal4 120 [list $x_half $y_q $x_half $y_half]
    rise [list $x_half $y_half]
    path metal5 320 [list $x_half $y_half [lindex $swap 0] $y_half]
    rise [list [lindex $swap 0] $y_half]
    lift $swap
    path metal4 120 [list {*}$swap [lindex $swap 0] $y_half]

    # int_ref: the OTA's input and the switch's guard, joined above the mirror
    set top [expr {[lindex $mirror 3] + [um 3.5]}]
    set ota_ref [at integrator_ota inp [expr {[lindex [dict get $::ports integrator_ota inp] 0] + 60}]]
    set switch_ref [at reset_switch int_ref [um 12]]
    lift $ota_ref
    lift $switch_ref
    path metal4 120 [list {*}$ota_ref [lindex $ota_ref 0] $top [lindex $switch_ref 0] $top {*}$switch_ref]
    pin int_ref metal4 [expr {[lindex $ota_ref 0] - 10}] [expr {$top - 10}]

    # comp_ref from the bottom edge
    set comp_ref [at comparator inn high]
    lift $comp_ref
    path metal4 120 [list {*}$comp_ref [lindex $comp_ref 0] $bottom]
    pin comp_ref metal4 [expr {[lindex $comp_ref 0] - 10}] [expr {$bottom - 10}]

    # pins on the left edge: iin and tm by met2 from the select, itest over its top, ibias by met2
    # from the bias block
    set left [expr {[lindex $select 0] - [um 5]}]
    foreach net {iin tm} {
        lassign [at input_select $net low] x y
        path metal2 28 [list $left $y $x $y]
        pin $net metal2 [expr {$left - 10}] [expr {$y - 10}]
    }
    lassign [at input_select itest low] x_itest y_select_itest
    set x_itest [expr {$x_itest + 60}]
    set y_itest [expr {[lindex $select 3] + [um 2.6]}]
    lift [list $x_itest $y_select_itest]
    path metal4 120 [list $x_itest $y_select_itest $x_itest $y_itest $left $y_itest]
    pin itest metal4 [expr {$left - 10}] [expr {$y_itest - 10}]
    lassign [at bias ibias low] x y
    path metal2 28 [list $left $y $x $y]
    pin ibias metal2 [expr {$left - 10}] [expr {$y - 10}]

    # fout on the right edge
    set edge [expr {[lindex $mux 2] + [um 14]}]
    lassign [at output_mux fout high] x y
    path metal2 28 [list $x $y $edge $y]
    pin fout metal2 [expr {$edge - 10}] [expr {$y - 10}]

    # supplies: met5 straps across the rows at heights where the blocks' met3 supply straps run,
    # spines at both sides, and a via stack on each block's strap
    set x_vss [expr {$edge - [um 10]}]
    set x_vdd [expr {$edge - [um 5]}]
    set x_left [expr {$left + [um 2.6]}]
    set y_a [um 25.5]
    set y_b [um -20]
    set y_c [um 86.5]
    set y_d [um 55.5]
    set y_e [um 146]
    set y_f [um -30]
    set x_switch_rail [expr {[lindex [dict get $::placed reset_switch] 0] - 9180}]
    set x_ota_vss [lindex [riser integrator_ota vss] 0]
    set select_vdd [at input_select vdd [um 16.8]]
    set x_select_vdd [lindex $select_vdd 0]
    set x_bias_vdd [um 30]
    path metal5 600 [list $x_ota_vss $y_a $x_vss $y_a]
    path metal5 600 [list $x_left $y_b $x_vss $y_b]
    path metal5 600 [list $x_left $y_c [expr {$x_switch_rail + 100}] $y_c]
    path metal5 600 [list $x_ota_vss $y_d $x_vdd $y_d]
    path metal5 600 [list $x_select_vdd $y_e $x_vdd $y_e]
    path metal5 600 [list $x_bias_vdd $y_f $x_vdd $y_f]
    path metal5 320 [list $x_vss $y_b $x_vss $y_a]
    path metal5 320 [list $x_left $y_b $x_left $y_c]
    path metal5 320 [list $x_vdd $y_f $x_vdd $y_e]

    # blocks whose straps the met5 straps cross
    foreach {block net y} [list comparator vss $y_a oneshot vss $y_a bias vss $y_b input_mirror vss $y_c \
            integrator_ota vdd $y_d comparator vdd $y_d oneshot vdd $y_d input_mirror vdd $y_e] {
        set point [list [lindex [riser $block $net] 0] $y]
        step $point
        rise $point
    }

    # blocks reached by a met4 stub from a point on their strap
    foreach {block net from y} [list integrator_ota vss 10 $y_a divider vss 53.2 $y_a output_mux vdd 40 $y_d \
            divider vdd 70 $y_d reset_switch vdd 110 $y_e] {
        set x [lindex [riser $block $net] 0]
        step [list $x [um $from]]
        path metal4 120 [list $x [um $from] $x $y]
        rise [list $x $y]
    }
    rise [list $x_switch_rail $y_c]
    foreach x [list $shield_left $shield_right] {
        rise [list $x $y_c]
    }
    rise [list $x_guard $y_a]

    # the mux's vss track, since a via on its strap at this height would meet the delay capacitor's
    set mux_vss [at output_mux vss [um 50]]
    lift $mux_vss
    path metal4 120 [list {*}$mux_vss [lindex $mux_vss 0] $y_a]
    rise [list [lindex $mux_vss 0] $y_a]

    # the select's and the bias block's tracks
    set select_vss [at input_select vss [expr {[lindex [dict get $::ports input_select vss] 0] + 300}]]
    lift $select_vss
    path metal4 120 [list {*}$select_vss $x_left [lindex $select_vss 1]]
    rise [list $x_left [lindex $select_vss 1]]
    lift $select_vdd
    path metal4 120 [list {*}$select_vdd [lindex $select_vdd 0] $y_e]
    rise [list [lindex $select_vdd 0] $y_e]
    set bias_vdd [at bias vdd [expr {$x_bias_vdd - [lindex [dict get $::placed bias] 0]}]]
    lift $bias_vdd
    path metal4 120 [list {*}$bias_vdd [lindex $bias_vdd 0] $y_f]
    rise [list [lindex $bias_vdd 0] $y_f]

    # the shields of the bias lines to vss
    foreach x [list [expr {$x_bias + [um 3]}] [expr {$bundle_end - [um 3]}]] {
        foreach y [list [expr {$y_comp_bias - 180}] [expr {$y_shot_bias + 180}]] {
            step [list $x $y]
        }
        path metal4 120 [list $x [expr {$y_shot_bias + 180}] $x $y_b]
        rise [list $x $y_b]
    }
    pin vss metal5 [expr {$x_left - 10}] [expr {$y_b - 10}]
    pin vdd metal5 [expr {$x_vdd - 10}] [expr {$y_e - 10}]
}

# blocks, each written to its own GDS
set blocks {integrator_cap reset_switch input_mirror integrator_ota comparator oneshot input_select bias output_mux divider}
file mkdir $out
foreach block $blocks {
    load $block -silent
    $block
    gds write $out/$block.gds
}

# the converter's top cell over the blocks in memory
set block converter
load converter -silent
converter
gds write $out/converter.gds

quit -noprompt
