* Sisbam top level

.subckt sisbam inp inn refp refn ibias clk pd bs ready vdd vss

* power-down polarity for the op-amps and bias
Xpdb pdb pd vdd vss sg13g2_inv_1

* pin gate, synchroniser and wake-up count
Xsequencer clk pd clkn run rstin ready vdd vss sisbam_sequencer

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
