* Sisbam top level

.subckt sisbam inp inn refp refn ibias clk pd bs ready vdd vss

* power-down polarity for the op-amps and bias
Xpdb pdb pd vdd vss sg13g2_inv_1

* Power the sequencer through a header
* In power-down the header is off and its rail is clamped to vss, which
* removes the leakage of the sequencer's flip-flops. Its outputs are then
* held by the always-on devices below.
XMheader vdd_sequencer pd vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8      ; rail at 90 % 2.6 ns after pd falls at ss
XMrailclamp vdd_sequencer pd vss vss sg13_lv_nmos w=1u l=0.13u         ; rail at vss in power-down, so no gate input floats
XCrail vdd_sequencer vss cap_cmim w=52u l=52u                           ; 4 pF, holds the rail at each clock edge

* Hold the sequencer in reset until its rail is up
* The flip-flops power up in arbitrary states, so their reset must still be
* asserted once the rail has ramped. pdseq falls only after the rail
* crosses the sense threshold and two more gate delays.
Xrailsense raillow vdd_sequencer vdd vss sg13g2_inv_1
Xpdseq pdseq pd raillow vdd vss sg13g2_or2_1

* pin gate, synchroniser and wake-up count
Xsequencer clk pdseq clkn run rstseq ready vdd_sequencer vss sisbam_sequencer

* Hold the sequencer's outputs while its rail is down
XMclampclkn clkn pdseq vss vss sg13_lv_nmos w=0.5u l=0.13u
XMclamprun run pdseq vss vss sg13_lv_nmos w=0.5u l=0.13u
XMclampready ready pdseq vss vss sg13_lv_nmos w=0.5u l=0.13u

* Hold rstin high until run rises
* rstseq is high only as far as the ramping rail, while run is held low
* from vss, so rstin takes its power-down and ramp state from run alone.
Xrstin rstin rstseq run vdd vss sg13g2_nand2b_1

* bias and phases
Xbias ibias pbias nbias pd pdb vdd vss sisbam_bias
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd vss sisbam_phases

* loop
Xres1 inp inn o1p o1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd vss sisbam_res1
Xres2 o1p o1n o2p o2n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd vss sisbam_res2
Xcomparator o2p o2n strobe bit bitb bs vdd vss sisbam_comparator

* Clear the held bit in power-down
* With strobe low the SR latch holds whatever it had, and an operating point
* can land on its balanced state (bit and bitb near 0.57 V, 130 uA through
* the latch and its loads). The clamp sets bit low, so bitb and bs are set
* as well. It outvotes the latch's 2 um pull-up once, at pd rising.
XMclampbit bit pd vss vss sg13_lv_nmos w=1u l=0.13u

* wire estimates between blocks
Cw_o1p o1p vss 15f
Cw_o1n o1n vss 15f
Cw_o2p o2p vss 10f
Cw_o2n o2n vss 10f
Cw_bit bit vss 20f
Cw_bitb bitb vss 20f
Cw_pbias pbias vss 20f
Cw_nbias nbias vss 20f

.ends sisbam
