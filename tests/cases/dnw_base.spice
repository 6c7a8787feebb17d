* corr_mult, extracted by Magic
.subckt corr_mult EPH EPL Z VDD VSS
X0 VDD EPH A1 A1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15
X1 A1 EPL Z Z sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15
Cw0 A1 VDD 5.2f
.ends corr_mult
