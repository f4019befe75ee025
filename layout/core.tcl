# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# every coordinate below is in Magic's internal units of 5 nm
snap internal
set out build/layout

proc um {value} {
    return [expr {int(round($value * 200))}]
}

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

# a port label on a shape already drawn in the top cell
proc pin {name layer x y} {
    box $x $y [expr {$x + 20}] [expr {$y + 20}]
    label $name c $layer
}

proc integrator_cap {} {
    # one column of four units, both plates joined by the generator; the met3 bottom plate goes to ramp
    lassign [device xmim sky130_fd_pr__cap_mim_m3_1 0 0 w 15.3 l 15.3 nx 1 ny 4] x1 y1 x2 y2

    # labels on the upper unit, top inside its plate, bottom on the met3 rim to its right
    pin top met4 [expr {$x1 + 400}] [expr {$y2 - 400}]
    pin bottom met3 [expr {$x2 - 150}] [expr {$y2 - 400}]
}

file mkdir $out
foreach block {integrator_cap} {
    load $block -silent
    $block
    port makeall
    gds write $out/$block.gds
}
quit -noprompt
