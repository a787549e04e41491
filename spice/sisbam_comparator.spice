* Sisbam comparator

.subckt sisbam_comparator inp inn strobe bit bitb bs vdd vss

* StrongARM latch
XMtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u             ; triode switch, tail current sets integration speed
XMinp drainp inp tail vss sg13_lv_nmos w=4u l=0.3u              ; Vt falls with L in this kit, L 0.3 is fastest at 0.6 V and ss
XMinn drainn inn tail vss sg13_lv_nmos w=4u l=0.3u
XMlatchnp latchp latchn drainp vss sg13_lv_nmos w=2u l=0.3u      ; carries regeneration at 1.08 V, where the PMOS are near off
XMlatchnn latchn latchp drainn vss sg13_lv_nmos w=2u l=0.3u
XMlatchpp latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.3u
XMlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.3u

* Precharge while strobe is low
XMprep latchp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u         ; 2 ns from 0 V at ss, well inside phi1
XMpren latchn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpredp drainp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; clears the drains, no memory between decisions
XMpredn drainn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Buffer both latch nodes
* The SR latch loads its inputs according to the held state, which pulled a
* 1 mV decision toward the previous bit, so each node sees an idle inverter.
XMsetnp setn latchp vdd vdd sg13_lv_pmos w=1.2u l=0.3u
XMsetnn setn latchp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMresetnp resetn latchn vdd vdd sg13_lv_pmos w=1.2u l=0.3u
XMresetnn resetn latchn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsetbp setb setn vdd vdd sg13_lv_pmos w=2.4u l=0.3u
XMsetbn setb setn vss vss sg13_lv_nmos w=1u l=0.13u
XMresetbp resetb resetn vdd vdd sg13_lv_pmos w=2.4u l=0.3u
XMresetbn resetb resetn vss vss sg13_lv_nmos w=1u l=0.13u

* Hold the bit in a NAND SR latch
XMbitpa bit setb vdd vdd sg13_lv_pmos w=2u l=0.3u                 ; 35 fF of DAC gates and wire on each output
XMbitpb bit bitb vdd vdd sg13_lv_pmos w=2u l=0.3u
XMbitna bit setb bitstack vss sg13_lv_nmos w=1.5u l=0.13u
XMbitnb bitstack bitb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMbitbpa bitb resetb vdd vdd sg13_lv_pmos w=2u l=0.3u
XMbitbpb bitb bit vdd vdd sg13_lv_pmos w=2u l=0.3u
XMbitbna bitb resetb bitbstack vss sg13_lv_nmos w=1.5u l=0.13u
XMbitbnb bitbstack bit vss vss sg13_lv_nmos w=1.5u l=0.13u

* Clear the losing output directly
* Without these the second output of the NAND latch follows the first one,
* 0.3 ns later at ss. Each overpowers the latch PMOS only while the bitb or
* bit that holds it on is still low.
XMbitclear bit resetn vss vss sg13_lv_nmos w=1u l=0.13u
XMbitbclear bitb setn vss vss sg13_lv_nmos w=1u l=0.13u

* Buffer the bit
XMbsp bs bitb vdd vdd sg13_lv_pmos w=2u l=0.3u
XMbsn bs bitb vss vss sg13_lv_nmos w=0.74u l=0.13u

.ends sisbam_comparator
