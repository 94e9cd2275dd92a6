gds readonly true
gds read build/gds/pohsib.gds
load pohsib
cellname writeable pohsib true

# directions and supply use, which the GDS cannot carry, set on each pin's label
set table [open build/layout/pohsib_pins.tsv]
gets $table
while {[gets $table line] > 0} {
    lassign [split $line "\t"] name direction side layer x y
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    if {[port name] ne $name} {
        puts "ERROR: the box at $x $y finds the port [port name], not $name"
        exit 1
    }
    set class [string map {inout bidirectional} $direction]
    port class $class
    switch $name {
        VDD {port use power}
        VSS {port use ground}
        default {port use [expr {$direction eq "output" ? "analog" : "signal"}]}
    }
    if {[port class] ne $class} {
        puts "ERROR: the class of $name reads [port class], not $class"
        exit 1
    }
}
close $table

lef write build/lef/pohsib.lef -hide
quit -noprompt
