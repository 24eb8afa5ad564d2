* res_xhigh_4, extracted by Magic, one resistor line cut short
* ------------------------------------------------------------------------------
* extracted_garbled.spice : extracted res_xhigh_4 with X3 cut after l=
* ------------------------------------------------------------------------------
.subckt res_xhigh_4 a b vss
X0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
X1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=8
X2 net_1_19_7_84 net_2_38_n2_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
X3 net_1_19_7_84 a vss sky130_fd_pr__res_xhigh_po_0p69 l=
X4 net_3_57_7_84 b vss sky130_fd_pr__res_xhigh_po_0p69 l=8
X5 net_3_57_7_84 net_2_38_n2_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=8
Cw0 a net_1_19_7_84 5.96e-18
Cw1 a net_2_38_n2_16 2.9884e-16
Cw2 a vss 5.6821e-16
Cw3 b net_2_38_n2_16 2.9884e-16
Cw4 b net_3_57_7_84 5.96e-18
Cw5 b vss 5.6821e-16
Cw6 net_1_19_7_84 net_2_38_n2_16 5.96e-18
Cw7 net_1_19_7_84 net_3_57_7_84 2.9884e-16
Cw8 net_1_19_7_84 vss 8.9628e-16
Cw9 net_2_38_n2_16 net_3_57_7_84 5.96e-18
Cw10 net_2_38_n2_16 vss 5.9744e-16
Cw11 net_3_57_7_84 vss 8.9628e-16
.ends res_xhigh_4
