set out $::env(LAYOUT_UNITS)
file mkdir $out

# RESISTOR ARRAY
# One row of 65 res_high_po_5p73 units, dummies included, inside one guard ring. The core places two.
# Metal on the ring's left and right sides only, so that the terminal stubs cross its top and bottom.
load amavref_unit_resistors -force
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xres l 110 nx 65 viagl 100 viagr 100
gds write $out/amavref_unit_resistors.gds

# MIRROR UNIT
load amavref_unit_mirror -force
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm w 25 l 4 nf 2 viagl 100 viagr 100
gds write $out/amavref_unit_mirror.gds

# PAIR UNIT
load amavref_unit_pair -force
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm w 24 l 6 nf 1 viagl 100 viagr 100
gds write $out/amavref_unit_pair.gds

quit -noprompt
