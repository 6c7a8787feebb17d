* kit instances for meas/devices.py: continuations, subcircuit defaults, braces, repeats
.param wide=4
.subckt cell A B VDD VSS len=21.4
XR1 A n1 sky130_fd_pr__res_generic_po w=2 l={len}
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 nf=1 l=0.15 ad=0.58 as=0.58
+ pd=4.58 ps=4.58
XM2 n1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 nf=1 l=0.15 ad=1 as=1 pd=5 ps=5
XM3 A B VDD VDD sky130_fd_pr__pfet_01v8 w = {wide} l=0.5 m=2
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD1 VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=33
Xsub A B VDD VSS other_cell
.ends cell
