* Bang-bang phase detector

.subckt detector mesh leaf hold early vdd vss

* input stages, mesh and leaf alike
* A first inverter lags more behind a slow edge than behind a fast one, and the leaf edge is the slower.
* Both first thresholds therefore sit below mid-supply, where a slow edge arrives early by about as much as
* it lags. A lower threshold overcorrects at ff, and a higher one leaves the leaf late at ss, so the pmos
* width sets the balance (schematic ramp at tt, ss and ff with the leaf loaded by 0, 10 and 20 fF: offsets
* from -2.7 to +2.5 ps). Keep the std nmos at l 0.2 with an lvt pmos, because std devices at l 0.15 move the
* threshold by about 80 mV from ss to ff (DC sweeps of the schematic inverter at each corner).
XMNA1 ma mesh vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ l 0.2: less DIBL drift of the threshold than 0.15; 7 wide for a fast first swing and 1.4 um2 for matching
XMPA1 ma mesh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ lvt at its least length: 1.6 wide balances the leaf offset between ss and ff
XMNA2 mi ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on ma, only resets in the low phase
XMPA2 mi ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small: a wider pmos loads ma and adds lag at ss
XMNB1 la leaf vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMNA1
XMPB1 la leaf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XMPA1
XMNB2 li la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNA2
XMPB2 li la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPA2

* race latch, qm falls when mesh rises first
XMN1 qm mi qm_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input on top, 3 wide for matching
XMN2 qm_x ql vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross, 3 wide for matching
XMP1 qm mi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset: short, restores qm early in the low phase at ss
XMP2 qm ql vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross: holds the loser high
XMN3 ql li ql_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN1
XMN4 ql_x qm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMN2
XMP3 ql li vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMP1
XMP4 ql qm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMP2

* latch outputs, equal gate loads on qm and ql
XMN5 lm qm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one flop input
XMP5 lm qm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN6 ll ql vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMN5
XMP6 ll ql vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMP5

* mesh clock tap, dummy twin on leaf
XMN9 mc mesh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: small port load
XMP9 mc mesh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN10 ld leaf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same port load as the tap
XMP10 ld leaf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same port load as the tap
XMN12 ck mc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two flops
XMP12 ck mc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n: rise equals fall
XMN13 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two flops
XMP13 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n: rise equals fall

* sampler clock, about 380 ps after mesh at tt
* The sampler waits for a close race to resolve and still samples before
* mesh falls and resets the latch (about 500 ps at ss).
XMN14 dl1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 long: about 70 ps a stage
XMP14 dl1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN15 dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 long: about 70 ps a stage
XMP15 dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN16 dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 long: about 70 ps a stage
XMP16 dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN17 sck dl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one flop
XMP17 sck dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN18 sckb sck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one flop
XMP18 sckb sck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall

* sampler, late is 1 when mesh won
XMN19 lm sckb sa_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMP19 lm sck sa_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMN20 sa_m2 sa_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP20 sa_m2 sa_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: drives the slave gate
XMN21 sa_m3 sa_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP21 sa_m3 sa_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN22 sa_m3 sck sa_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP22 sa_m3 sckb sa_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN23 sa_m2 sck sa_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMP23 sa_m2 sckb sa_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMN24 late sa_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: about 3 fF out
XMP24 late sa_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN25 sample late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP25 sample late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN26 sample sckb sa_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP26 sample sck sa_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper

* retime on the next mesh edge
XMN27 sample ckb rt_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMP27 sample ck rt_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMN28 rt_m2 rt_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP28 rt_m2 rt_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: drives the slave gate
XMN29 rt_m3 rt_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP29 rt_m3 rt_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN30 rt_m3 ck rt_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP30 rt_m3 ckb rt_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN31 rt_m2 ck rt_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMP31 rt_m2 ckb rt_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMN32 ret rt_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: about 3 fF out
XMP32 ret rt_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN33 ret_b ret vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP33 ret_b ret vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN34 ret_b ckb rt_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP34 ret_b ck rt_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper

* select new or held decision
XMN35 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: two gates
XMP35 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN36 ret hold hd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: loads the retimed decision
XMP36 ret hold_b hd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: loads the retimed decision
XMN37 early hold_b hd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeps the held decision
XMP37 early hold hd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeps the held decision

* holding flop drives early
XMN38 hd ckb hf_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMP38 hd ck hf_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: master input
XMN39 hf_m2 hf_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP39 hf_m2 hf_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: drives the slave gate
XMN40 hf_m3 hf_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP40 hf_m3 hf_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN41 hf_m3 ck hf_m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP41 hf_m3 ckb hf_m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN42 hf_m2 ck hf_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMP42 hf_m2 ckb hf_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: slave input
XMN43 early hf_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: about 3 fF out
XMP43 early hf_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: rise equals fall
XMN44 early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP44 early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMN45 early_b ckb hf_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper
XMP45 early_b ck hf_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: keeper

* estimated wire loads
C1 qm vss 1f
C2 qm_x vss 0.5f
C3 ql vss 1f
C4 ql_x vss 0.5f
C5 lm vss 0.5f
C6 ll vss 0.5f
C9 mc vss 0.5f
C10 ld vss 0.5f
C11 ma vss 0.5f
C38 la vss 0.5f
C39 mi vss 0.5f
C40 li vss 0.5f
C12 ck vss 2f
C13 ckb vss 2f
C14 dl1 vss 0.5f
C15 dl2 vss 0.5f
C16 dl3 vss 0.5f
C17 sck vss 1f
C18 sckb vss 0.5f
C19 sa_m1 vss 0.5f
C20 sa_m2 vss 0.5f
C21 sa_m3 vss 0.5f
C22 sa_s1 vss 0.5f
C23 late vss 0.5f
C24 sample vss 0.5f
C25 rt_m1 vss 0.5f
C26 rt_m2 vss 0.5f
C27 rt_m3 vss 0.5f
C28 rt_s1 vss 0.5f
C29 ret vss 0.5f
C30 ret_b vss 0.5f
C31 hold_b vss 0.5f
C32 hd vss 0.5f
C33 hf_m1 vss 0.5f
C34 hf_m2 vss 0.5f
C35 hf_m3 vss 0.5f
C36 hf_s1 vss 0.5f
C37 early_b vss 0.5f
.ends
