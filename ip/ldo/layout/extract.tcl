# the regulator's netlist for simulation: devices with their wire capacitance, parallel fingers
# merged, from the GDS that signoff checks; run in build/extracted/ldo
crashbackups stop
drc off
gds readonly true
gds read ../../gds/ldo.gds
load ldo
select top cell
extract style ngspice(si)
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ldo_flat.spice
quit -noprompt
