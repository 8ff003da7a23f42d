gds read ldo_pass.gds
load ldo_pass
select top cell
extract path .
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o ldo_pass_extracted.spice
quit -noprompt
