* three fingers of one device, one of them extracted the other way round,
* a finger of another width, a shorted dummy and a capacitor
.subckt pair A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=4 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=9 w=4 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=4 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=5 w=2 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.5
X6 A B sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 A VSS 1.5f
.ends pair
