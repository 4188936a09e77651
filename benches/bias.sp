* characterization scratch
Vdd vdd 0 {vdd}
Vg g 0 0.9
Vd d 0 0.9
Vs s 0 0.5
XM1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print v(vdd)
.endc
.end
