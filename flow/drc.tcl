gds read $env(GDS)
load counter
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc_errors = [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "[llength $boxes] $rule"
}
quit -noprompt
