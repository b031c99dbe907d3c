* Clock tree stand-in

.subckt tree_load in leaf step vdd vss step_side=3.8

* root driver
Xroot in vss vss vdd vdd root sky130_fd_sc_hd__clkinv_4 $ small root keeps the buffer's load near 8 fF
Croot root vss 2f

* trunk wire
XRtrunk root trunk vss sky130_fd_pr__res_high_po_1p41 l=4 $ about 1.2 kohm: sets 500 ps at tt
XCtrunk trunk vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF: trunk wire
Ctrunk trunk vss 2f

* spine driver
Xspine trunk vss vss vdd vdd spine sky130_fd_sc_hd__clkinv_8 $ drives three branches
Cspine spine vss 2f

* branch wires
XRbranch0 spine branch0 vss sky130_fd_pr__res_high_po_1p41 l=4 $ about 1.2 kohm each: branch length
XRbranch1 spine branch1 vss sky130_fd_pr__res_high_po_1p41 l=4
XRbranch2 spine branch2 vss sky130_fd_pr__res_high_po_1p41 l=4
XCbranch0 branch0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF each: branch wire
XCbranch1 branch1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCbranch2 branch2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cbranch0 branch0 vss 1f
Cbranch1 branch1 vss 1f
Cbranch2 branch2 vss 1f

* branch drivers
Xtwig0 branch0 vss vss vdd vdd twig0 sky130_fd_sc_hd__clkinv_4 $ two leaf drivers each
Xtwig1 branch1 vss vss vdd vdd twig1 sky130_fd_sc_hd__clkinv_4
Xtwig2 branch2 vss vss vdd vdd twig2 sky130_fd_sc_hd__clkinv_4
Ctwig0 twig0 vss 1f
Ctwig1 twig1 vss 1f
Ctwig2 twig2 vss 1f

* twig wires
XRend0 twig0 end0 vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm each: narrow local route
XRend1 twig1 end1 vss sky130_fd_pr__res_high_po_0p35 l=1
XRend2 twig2 end2 vss sky130_fd_pr__res_high_po_0p35 l=1
XCend0 end0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF each: local route
XCend1 end1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCend2 end2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cend0 end0 vss 1f
Cend1 end1 vss 1f
Cend2 end2 vss 1f

* delay step switch
* The switch sits on branch0, which rises with the leaf, because an nfet passes only up to vdd minus Vt.
* On a falling node the step ranged from 17 to 84 ps over the corners.
Xstep branch0 step hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low on resistance against the branch wire
XCstep hold vss sky130_fd_pr__cap_mim_m3_1 w={step_side} l={step_side} $ 29 fF at 3.8 um, sized by the agreement bench for a 40 ps step at each corner
Chold hold vss 0.5f

* leaf drivers
Xleaf end0 vss vss vdd vdd leaf sky130_fd_sc_hd__clkinv_2 $ leaf slew near 130 ps at tt
Xspare0 end0 vss vss vdd vdd spare0 sky130_fd_sc_hd__clkinv_2 $ sibling leaves load the twigs
Xspare1 end1 vss vss vdd vdd spare1 sky130_fd_sc_hd__clkinv_2
Xspare2 end1 vss vss vdd vdd spare2 sky130_fd_sc_hd__clkinv_2
Xspare3 end2 vss vss vdd vdd spare3 sky130_fd_sc_hd__clkinv_2
Xspare4 end2 vss vss vdd vdd spare4 sky130_fd_sc_hd__clkinv_2

* flop clock loads
XCleaf leaf vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF: flops beside the detector
XCspare0 spare0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF each: flops and the detector's share
XCspare1 spare1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCspare2 spare2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCspare3 spare3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCspare4 spare4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cleaf leaf vss 1f
Cspare0 spare0 vss 1f
Cspare1 spare1 vss 1f
Cspare2 spare2 vss 1f
Cspare3 spare3 vss 1f
Cspare4 spare4 vss 1f

.ends tree_load
