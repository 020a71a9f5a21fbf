# capacitance-only extraction of the drawn core, flattened as the sign-off extracts it;
# run from build/pex so that the .ext files stay there
crashbackups stop
drc off
gds read ../gds/rf_core.gds
load rf_core
select top cell
flatten rf_core_flat
load rf_core_flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rf_core_fingers.spice
quit -noprompt
