# Schematic of a routed block

# Fill, decap and tap cells are written too, as placed, so the schematic holds every instance of
# the layout.
read_db $::env(KITREF_ODB)
write_cdl -include_fillers -masters $::env(KITREF_MASTERS) $::env(KITREF_CDL)
puts "wrote $::env(KITREF_CDL)"
