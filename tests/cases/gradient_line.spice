* A divider of seven units in a line, numbered out of order as Magic numbers them, and a dummy
.subckt amavref_core TOP VSS TAP
X7 n_5 n_6 VSS sky130_fd_pr__res_high_po_5p73 l=110
X2 n_1 TOP VSS sky130_fd_pr__res_high_po_5p73 l=110
X9 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=110
X4 TAP n_3 VSS sky130_fd_pr__res_high_po_5p73 l=110
X3 n_2 n_1 VSS sky130_fd_pr__res_high_po_5p73 l=110
X5 TAP n_5 VSS sky130_fd_pr__res_high_po_5p73 l=110
X1 n_3 n_2 VSS sky130_fd_pr__res_high_po_5p73 l=110
X8 n_6 VSS VSS sky130_fd_pr__res_high_po_5p73 l=110
C1 n_3 VSS 1f
.ends amavref_core
