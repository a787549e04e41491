* Sisbam carrier sampler

.subckt sisbam_sampler inp inn platep platen sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ rst rstb pdb vdd vss

* Every capacitor has its PLUS (top) plate on the op-amp side, or on the
* boosted node, because the bottom plate carries the larger parasitic.

* open the carrier switches while phi1 is low or in power-down
XMopen_n1 open phi1 open_stack vss sg13_lv_nmos w=2u l=0.13u
XMopen_n2 open_stack pdb vss vss sg13_lv_nmos w=2u l=0.13u
XMopen_p1 open phi1 vdd vdd sg13_lv_pmos w=3u l=0.3u       ; 0.1 ns into the pull-down and bottom-plate gates
XMopen_p2 open pdb vdd vdd sg13_lv_pmos w=3u l=0.3u

* track the carrier in phi1, bootstrapped switch on each side
Xboost_p inp platep phi1 open vdd vss sisbam_bootstrap
Xboost_n inn platen phi1 open vdd vss sisbam_bootstrap

* apply the bit in phi2
* Both plates must settle with the same time constant in phi2, at every
* corner. A difference turns the summing nodes' common-mode supply ripple
* into differential charge, so equal resistors set both edges and the
* switches are made wide enough not to matter.
Xdac platep platen refp refn bit bitb phi2 phi2b vdd vss sisbam_dac
+ refp_w=2u refp_l=3.7u refn_w=2u refn_l=3.7u   ; 500 Ohm each, far above either switch

* sampling capacitors, 4 units of 0.25 pF a side
* Each unit is its own instance because cap_cmim draws one mismatch value per instance.
XCsample_p1 innerp platep cap_cmim w=12.86u l=12.86u
XCsample_p2 innerp platep cap_cmim w=12.86u l=12.86u
XCsample_p3 innerp platep cap_cmim w=12.86u l=12.86u
XCsample_p4 innerp platep cap_cmim w=12.86u l=12.86u
XCsample_n1 innern platen cap_cmim w=12.86u l=12.86u
XCsample_n2 innern platen cap_cmim w=12.86u l=12.86u
XCsample_n3 innern platen cap_cmim w=12.86u l=12.86u
XCsample_n4 innern platen cap_cmim w=12.86u l=12.86u

* inner plates, opened on the advanced phases
XMinner_refp innerp phi1a refn vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 260 Ohm at ss
XMinner_refn innern phi1a refn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMinner_sump transferp phi2a sump vss sg13_lv_nmos w=16u l=0.13u ng=4  ; 130 Ohm at ss in the charge-transfer path
XMinner_sumn transfern phi2a sumn vss sg13_lv_nmos w=16u l=0.13u ng=4

* The op-amp runs open loop in reset, and DAC kicks on the summing nodes
* leave a slow differential drift in its first stage. Reset therefore keeps
* the inner plates on VREFN and off the summing nodes.

* keep the inner plates on VREFN in reset
XMrun_p innerp rstb transferp vss sg13_lv_nmos w=16u l=0.13u ng=4   ; adds 130 Ohm at ss in series
XMrun_n innern rstb transfern vss sg13_lv_nmos w=16u l=0.13u ng=4
XMhold_p innerp rst refn vss sg13_lv_nmos w=2u l=0.13u
XMhold_n innern rst refn vss sg13_lv_nmos w=2u l=0.13u

.ends sisbam_sampler

* The boost capacitor is charged to VDD while the switch is open and then
* rides on the input, so the switch sees a nearly constant gate drive.
* The boosted node reaches 1.95 V at fast_hot. Every device that touches
* it keeps VDD or less across its oxide, apart from edge overshoots of under
* 0.1 V, and the PMOS on the boosted side sit in an n-well tied to the
* capacitor's top.

.subckt sisbam_bootstrap source drain phi1 open vdd vss

* carrier switch
XMswitch drain gate source vss sg13_lv_nmos w=16u l=0.13u ng=4   ; 300 Ohm at ss and 0.8 V in

* boost capacitor, 0.5 pF against about 60 fF on the gate and its top
XCboost top bottom cap_cmim w=18.26u l=18.26u

* charge the boost capacitor to VDD while open
XMcharge top gate vdd top sg13_lv_pmos w=2u l=0.3u
XMbottom_low bottom open vss vss sg13_lv_nmos w=2u l=0.13u

* ride the bottom plate on the input while tracking
XMbottom_in bottom gate source vss sg13_lv_nmos w=4u l=0.13u

* Hold the bottom plate at ground for two gate delays after open falls.
* Released at once, it floated while the top plate shared its charge with the
* switch gate, and both plates fell to -0.27 V at fast_hot.
XMopen_mid_n open_mid open vss vss sg13_lv_nmos w=0.5u l=0.13u
XMopen_mid_p open_mid open vdd vdd sg13_lv_pmos w=1u l=0.3u
XMopen_late_n open_late open_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMopen_late_p open_late open_mid vdd vdd sg13_lv_pmos w=3u l=0.3u       ; stiff enough to hold its gate within VDD
XMbottom_hold bottom open_late vss vss sg13_lv_nmos w=2u l=0.13u

* connect the top plate to the gate while tracking
* The long channel keeps its leakage in power-down, with VDD from top to
* the grounded gate and no gate drive, to about a nanoampere.
XMtop top top_gate gate top sg13_lv_pmos w=4u l=0.3u
XMtop_gate_up top_gate phi1 vdd vdd sg13_lv_pmos w=1u l=0.3u
XMtop_gate_start top_gate phi1 bottom vss sg13_lv_nmos w=1u l=0.13u
XMtop_gate_hold top_gate gate bottom vss sg13_lv_nmos w=1u l=0.13u  ; keeps top_gate on the input, so top sees VDD at most

* pull the gate down through a cascode while open
XMgate_cascode gate vdd gate_low vss sg13_lv_nmos w=3u l=0.13u   ; keeps the pull-down within VDD
XMgate_low gate_low open vss vss sg13_lv_nmos w=3u l=0.13u

.ends sisbam_bootstrap
