# Magic's antenna check on each block's GDS in build/layout, which signoff does not run; make layout
# fails on any violation. It reads the written GDS, since the cells that core.tcl leaves in memory
# report none, and debug makes it print each violation, which it otherwise only marks.
cd build/layout
foreach gds [lsort [glob *.gds]] {
    set block [file rootname $gds]
    gds read $gds
    load $block
    select top cell
    extract do local
    extract all
    feedback clear
    antennacheck debug
    antennacheck
    puts "antenna violations of $block: [feedback count]"
}
quit -noprompt
