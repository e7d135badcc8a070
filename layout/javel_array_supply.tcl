# ------------------------------------------------------------------------------
# javel_array_supply.tcl   Resistance extraction of the flattened array
# ------------------------------------------------------------------------------
# make pex runs this in build/supply with the kit's magicrc, after make layout.
# The copy is flattened first: on the hierarchical cell, the devices inside the
# generated cells join the bare net name, and the network loses its device ends.

addpath ../layout
load javel_array
flatten javel_array_flat
load javel_array_flat
select top cell

extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all

ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o javel_array_flat.spice
quit -noprompt
