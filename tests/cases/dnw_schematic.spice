* schematic of the cell in dnw_base.spice, for layout/pex.py's names
.subckt corr_mult EPH EPL Z VDD VSS
XMF1 VDD EPH A1 A1 sky130_fd_pr__nfet_01v8_lvt w=32 nf=16 l=0.15
XMT1 Z EPL A1 Z sky130_fd_pr__nfet_01v8_lvt w=32 nf=16 l=0.15
XRB1 EPH VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
.ends corr_mult
