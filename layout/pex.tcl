cd build/layout
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
foreach cell {stage driver pumpcore} {
    load $cell
    extract all
    ext2spice -o ${cell}_pex.spice
}
quit -noprompt
