* hibskew coarse line

* Select flop, captures on the rising clock edge
* A high clr pulls masterf and q low, so both latches settle in the state that reads q = 0 in either
* clock phase, and the cells past the turn, whose clocks are held, read 0 after reset.
.subckt coarse_line_flop clock d q qb clr vddl vss

* split clock
XMPTAP clockb clock vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one small load on the line node
XMNTAP clockb clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCLK clockd clockb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives four transmission gates
XMNCLK clockd clockb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while the clock is low
XMNM1 d clockb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum transmission gates and latch, off the output path
XMPM1 d clockd master vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM2 masterb master vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM2 masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM3 masterf masterb vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM3 masterf masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM4 masterf clockd master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM4 masterf clockb master vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNMC masterf clr vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ clear, 1.5x so it overcomes the minimum pull-up of masterf

* slave, open while the clock is high
XMNS1 masterb clockd slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS1 masterb clockb slave vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2 q slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x, drives the forward gate (5.5 um) and the qb inverter
XMNS2 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS3 qb q vddl vddl sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ 3x, drives the turn gate (5.5 to 8.8 um) within half a period at ss
XMNS3 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNS4 qb clockb slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS4 qb clockd slave vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSC q clr vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clear, sized to overcome the 1.68 um pull-up of q

* wire loads
Cclockb clockb vss 0.5f
Cclockd clockd vss 0.5f
Cmaster master vss 0.5f
Cmasterb masterb vss 0.5f
Cmasterf masterf vss 0.5f
Cslave slave vss 0.5f
Cq q vss 2f
Cqb qb vss 2f
.ends coarse_line_flop

* First cell, sized to drive the fine line
.subckt coarse_line_head fin fout rin rout sel clr vddl vss

* register the select on the falling input edge, when the cell input is low
XMPCK clock fin vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x, the mesh takes the load, and a sharper clock gives the head's select time to settle
XMNCK clock fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xflop clock sel q qb clr vddl vss coarse_line_flop

* forward gate
XMPA1 fout fin vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wider, drives the wider turn gate of the second cell
XMPA2 fout q vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 fout fin ax vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNA2 ax q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* turn gate
XMPT1 turn fin vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, drives the wide output gate
XMPT2 turn qb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT1 turn fin tx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT2 tx qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* return gate
XMPR1 rout turn vddl vddl sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ wide, drives the fine line input within the code 0 delay
XMPR2 rout rin vddl vddl sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMNR1 rout turn rx vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNR2 rx rin vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
Cclock clock vss 0.5f
Cturn turn vss 1f
Cax ax vss 0.5f
Ctx tx vss 0.5f
Crx rx vss 0.5f
.ends coarse_line_head

* One cell: forward, turn and return NAND
.subckt coarse_line_cell clock fin fout rin rout sel clr vddl vss

* register the select on the rising edge of the cell before, when the cell input is low
Xflop clock sel q qb clr vddl vss coarse_line_flop

* forward gate
XMPA1 fout fin vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pmos at 1.2x nmos matches the stacked pull-down, 0.16 um length sets the step; twice the width a self-loaded cell needs, for matching over the 33 gates at C = 15
XMPA2 fout q vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 fout fin ax vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA2 ax q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* turn gate
XMPT1 turn fin vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the forward gate
XMPT2 turn qb vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNT1 turn fin tx vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNT2 tx qb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* return gate
XMPR1 rout turn vddl vddl sky130_fd_pr__pfet_01v8 w=4.4 l=0.16 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ as the forward gate, so rise and fall steps match
XMPR2 rout rin vddl vddl sky130_fd_pr__pfet_01v8 w=4.4 l=0.16 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMNR1 rout turn rx vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.16 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMNR2 rx rin vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.16 ad=1.044 as=1.044 pd=7.78 ps=7.78

* wire loads
Cturn turn vss 1f
Cax ax vss 0.5f
Ctx tx vss 0.5f
Crx rx vss 0.5f
.ends coarse_line_cell

* Second cell, with a wider return gate
.subckt coarse_line_second clock fin fout rin rout sel clr vddl vss

* register the select on the rising edge of the cell before, when the cell input is low
Xflop clock sel q qb clr vddl vss coarse_line_flop

* forward gate
XMPA1 fout fin vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pmos at 1.2x nmos matches the stacked pull-down, 0.16 um length sets the step; twice the width a self-loaded cell needs, for matching over the 33 gates at C = 15
XMPA2 fout q vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 fout fin ax vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA2 ax q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* turn gate
XMPT1 turn fin vddl vddl sky130_fd_pr__pfet_01v8 w=4.8 l=0.16 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ wider, drives the wider return gate
XMPT2 turn qb vddl vddl sky130_fd_pr__pfet_01v8 w=4.8 l=0.16 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMNT1 turn fin tx vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT2 tx qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* return gate
XMPR1 rout turn vddl vddl sky130_fd_pr__pfet_01v8 w=6.8 l=0.16 ad=1.972 as=1.972 pd=14.18 ps=14.18  $ wider, drives the wide return gate of the first cell
XMPR2 rout rin vddl vddl sky130_fd_pr__pfet_01v8 w=6.8 l=0.16 ad=1.972 as=1.972 pd=14.18 ps=14.18
XMNR1 rout turn rx vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.16 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMNR2 rx rin vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.16 ad=1.624 as=1.624 pd=11.78 ps=11.78

* wire loads
Cturn turn vss 1f
Cax ax vss 0.5f
Ctx tx vss 0.5f
Crx rx vss 0.5f
.ends coarse_line_second

* Third cell, a step between the second cell and the others
.subckt coarse_line_third clock fin fout rin rout sel clr vddl vss

* register the select on the rising edge of the cell before, when the cell input is low
Xflop clock sel q qb clr vddl vss coarse_line_flop

* forward gate
XMPA1 fout fin vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pmos at 1.2x nmos matches the stacked pull-down, 0.16 um length sets the step; twice the width a self-loaded cell needs, for matching over the 33 gates at C = 15
XMPA2 fout q vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 fout fin ax vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA2 ax q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* turn gate
XMPT1 turn fin vddl vddl sky130_fd_pr__pfet_01v8 w=3.6 l=0.16 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ wider, drives the wider return gate
XMPT2 turn qb vddl vddl sky130_fd_pr__pfet_01v8 w=3.6 l=0.16 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMNT1 turn fin tx vss sky130_fd_pr__nfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNT2 tx qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.16 ad=0.87 as=0.87 pd=6.58 ps=6.58

* return gate
XMPR1 rout turn vddl vddl sky130_fd_pr__pfet_01v8 w=5.4 l=0.16 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ between the second cell and the others, so the step that loads the second cell's return gate matches the rest
XMPR2 rout rin vddl vddl sky130_fd_pr__pfet_01v8 w=5.4 l=0.16 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMNR1 rout turn rx vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.16 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMNR2 rx rin vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.16 ad=1.276 as=1.276 pd=9.38 ps=9.38

* wire loads
Cturn turn vss 1f
Cax ax vss 0.5f
Ctx tx vss 0.5f
Crx rx vss 0.5f
.ends coarse_line_third

.subckt coarse_line in out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 clr vddl vss

* cells, each flop clocked from the forward node of the cell before
Xcell0 in f1 r1 out sel0 clr vddl vss coarse_line_head
Xcell1 in f1 f2 r2 r1 sel1 clr vddl vss coarse_line_second
Xcell2 f1 f2 f3 r3 r2 sel2 clr vddl vss coarse_line_third
Xcell3 f2 f3 f4 r4 r3 sel3 clr vddl vss coarse_line_cell
Xcell4 f3 f4 f5 r5 r4 sel4 clr vddl vss coarse_line_cell
Xcell5 f4 f5 f6 r6 r5 sel5 clr vddl vss coarse_line_cell
Xcell6 f5 f6 f7 r7 r6 sel6 clr vddl vss coarse_line_cell
Xcell7 f6 f7 f8 r8 r7 sel7 clr vddl vss coarse_line_cell
Xcell8 f7 f8 f9 r9 r8 sel8 clr vddl vss coarse_line_cell
Xcell9 f8 f9 f10 r10 r9 sel9 clr vddl vss coarse_line_cell
Xcell10 f9 f10 f11 r11 r10 sel10 clr vddl vss coarse_line_cell
Xcell11 f10 f11 f12 r12 r11 sel11 clr vddl vss coarse_line_cell
Xcell12 f11 f12 f13 r13 r12 sel12 clr vddl vss coarse_line_cell
Xcell13 f12 f13 f14 r14 r13 sel13 clr vddl vss coarse_line_cell
Xcell14 f13 f14 f15 r15 r14 sel14 clr vddl vss coarse_line_cell
Xcell15 f14 f15 f16 vddl r15 sel15 clr vddl vss coarse_line_cell

* dummy load on the spare forward output, as a cell input and a flop tap
XMPDA1 dummya f16 vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the forward gate
XMPDA2 dummya vss vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNDA1 dummya f16 dax vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNDA2 dax vss vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPDT1 dummyt f16 vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the turn gate
XMPDT2 dummyt vss vddl vddl sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNDT1 dummyt f16 dtx vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNDT2 dtx vss vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPDCK dummyc f16 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flop tap
XMNDCK dummyc f16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cf1 f1 vss 2f
Cf2 f2 vss 2f
Cf3 f3 vss 2f
Cf4 f4 vss 2f
Cf5 f5 vss 2f
Cf6 f6 vss 2f
Cf7 f7 vss 2f
Cf8 f8 vss 2f
Cf9 f9 vss 2f
Cf10 f10 vss 2f
Cf11 f11 vss 2f
Cf12 f12 vss 2f
Cf13 f13 vss 2f
Cf14 f14 vss 2f
Cf15 f15 vss 2f
Cf16 f16 vss 2f
Cclr clr vss 8f
Cr1 r1 vss 2f
Cr2 r2 vss 2f
Cr3 r3 vss 2f
Cr4 r4 vss 2f
Cr5 r5 vss 2f
Cr6 r6 vss 2f
Cr7 r7 vss 2f
Cr8 r8 vss 2f
Cr9 r9 vss 2f
Cr10 r10 vss 2f
Cr11 r11 vss 2f
Cr12 r12 vss 2f
Cr13 r13 vss 2f
Cr14 r14 vss 2f
Cr15 r15 vss 2f
Cdummya dummya vss 0.5f
Cdummyt dummyt vss 0.5f
Cdummyc dummyc vss 0.5f
Cdax dax vss 0.5f
Cdtx dtx vss 0.5f
.ends coarse_line
