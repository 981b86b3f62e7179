# Flat capacitance extraction of a drawn block for simulation, run by make

set cell $env(CELL)
addpath $env(SOURCE_DIR)
load $cell -silent

# The flat copy gets its own name, and tools/merge_fingers.tcl gives the
# subcircuit the block's name back.
flatten ${cell}_flat
load ${cell}_flat
cd $env(WORK_DIR)
extract do local
extract all

ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice scale off
ext2spice subcircuit top on
ext2spice -o ${cell}_magic.spice
quit -noprompt
