* annexrail_cout: output MIM array
.subckt annexrail_cout VOUT VSS

* four 5 pF units, 20 pF in all
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends annexrail_cout
