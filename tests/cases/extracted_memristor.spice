* memristor, extracted by Magic
.subckt memristor PLUS MINUS DECAY VNW VSS
X0 vc DECAY VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.66 as=0.33 ps=2.66 w=1 l=10
X1 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
X2 MINUS vc x VNW sky130_fd_pr__pfet_01v8_lvt ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=8
X3 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
X4 x vc PLUS VNW sky130_fd_pr__pfet_01v8_lvt ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=8
X5 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
X6 vc vc PLUS VNW sky130_fd_pr__pfet_01v8_hvt ad=0.66 pd=4.66 as=0.66 ps=4.66 w=2 l=20
X7 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
Cw8 MINUS vc 9.28808e-14
.ends memristor
