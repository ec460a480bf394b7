# Hierarchical extraction of the switch for the row merge

gds read elmas_switch.gds
load elmas_switch
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy on
ext2spice -o elmas_switch.hier.spice
quit -noprompt
