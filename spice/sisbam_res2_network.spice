* Sisbam second resonator network

.subckt sisbam_res2_network inp inn outp outn sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pdb vdd vss

* Every capacitor has its PLUS (top) plate on the op-amp side, because the
* bottom plate carries the larger parasitic and belongs on a driven node.

* track the first resonator in phi1
XMtrack_np platep phi1 inp vss sg13_lv_nmos w=4u l=0.5u          ; 2.4 kOhm TG at ss, 0.6 ns on 0.25 pF
XMtrack_pp platep phi1b inp vdd sg13_lv_pmos w=12u l=0.5u ng=2
XMtrack_nn platen phi1 inn vss sg13_lv_nmos w=4u l=0.5u
XMtrack_pn platen phi1b inn vdd sg13_lv_pmos w=12u l=0.5u ng=2

* join the input plates in phi2
XMjoin_n platep phi2 platen vss sg13_lv_nmos w=2u l=0.5u         ; 0.6 ns on the two plates in series
XMjoin_p platep phi2b platen vdd sg13_lv_pmos w=6u l=0.5u

* join the DAC plates in phi1
XMdac_join_n dacp phi1 dacn vss sg13_lv_nmos w=1u l=0.5u
XMdac_join_p dacp phi1b dacn vdd sg13_lv_pmos w=3u l=0.5u

* apply the bit in phi2
Xdac dacp dacn refp refn bit bitb phi2 phi2b vdd vss sisbam_dac

* Input and DAC capacitors move their inner plates together, so they share
* one inner node and one pair of switches on each side.

* Each matched array is written one instance a unit, because the kit's
* cap_cmim draws one mismatch value per instance whatever its m.

* input capacitors, 2 units of 0.125 pF
XCsample_p_1 innerp platep cap_cmim w=9.08u l=9.08u
XCsample_p_2 innerp platep cap_cmim w=9.08u l=9.08u
XCsample_n_1 innern platen cap_cmim w=9.08u l=9.08u
XCsample_n_2 innern platen cap_cmim w=9.08u l=9.08u

* DAC capacitors, 1 unit
XCdac_p innerp dacp cap_cmim w=9.08u l=9.08u
XCdac_n innern dacn cap_cmim w=9.08u l=9.08u

* inner plates, opened on the advanced phases
XMinner_refp innerp phi1a refn vss sg13_lv_nmos w=2u l=0.13u     ; 1 kOhm at ss on 0.375 pF
XMinner_refn innern phi1a refn vss sg13_lv_nmos w=2u l=0.13u
XMinner_sump transferp phi2a sump vss sg13_lv_nmos w=4u l=0.13u  ; 500 Ohm at ss in the charge-transfer path
XMinner_sumn transfern phi2a sumn vss sg13_lv_nmos w=4u l=0.13u

* The op-amp runs open loop in reset, and DAC kicks on the summing nodes
* leave a slow differential drift in its first stage. Reset therefore keeps
* the inner plates on VREFN and off the summing nodes.

* keep the inner plates on VREFN in reset
XMrun_p innerp rstb transferp vss sg13_lv_nmos w=4u l=0.13u      ; adds 500 Ohm at ss in series
XMrun_n innern rstb transfern vss sg13_lv_nmos w=4u l=0.13u
XMhold_p innerp rst refn vss sg13_lv_nmos w=1u l=0.13u
XMhold_n innern rst refn vss sg13_lv_nmos w=1u l=0.13u

* storage pair A, 4 units of 0.125 pF each
XCstore_a1_1 top_a1 bottom_a1 cap_cmim w=9.08u l=9.08u
XCstore_a1_2 top_a1 bottom_a1 cap_cmim w=9.08u l=9.08u
XCstore_a1_3 top_a1 bottom_a1 cap_cmim w=9.08u l=9.08u
XCstore_a1_4 top_a1 bottom_a1 cap_cmim w=9.08u l=9.08u
XCstore_a2_1 top_a2 bottom_a2 cap_cmim w=9.08u l=9.08u
XCstore_a2_2 top_a2 bottom_a2 cap_cmim w=9.08u l=9.08u
XCstore_a2_3 top_a2 bottom_a2 cap_cmim w=9.08u l=9.08u
XCstore_a2_4 top_a2 bottom_a2 cap_cmim w=9.08u l=9.08u

* storage pair B
XCstore_b1_1 top_b1 bottom_b1 cap_cmim w=9.08u l=9.08u
XCstore_b1_2 top_b1 bottom_b1 cap_cmim w=9.08u l=9.08u
XCstore_b1_3 top_b1 bottom_b1 cap_cmim w=9.08u l=9.08u
XCstore_b1_4 top_b1 bottom_b1 cap_cmim w=9.08u l=9.08u
XCstore_b2_1 top_b2 bottom_b2 cap_cmim w=9.08u l=9.08u
XCstore_b2_2 top_b2 bottom_b2 cap_cmim w=9.08u l=9.08u
XCstore_b2_3 top_b2 bottom_b2 cap_cmim w=9.08u l=9.08u
XCstore_b2_4 top_b2 bottom_b2 cap_cmim w=9.08u l=9.08u

* Summing-node NMOS and output TG in series stay below 1.5 kOhm at ss, which
* keeps the pole of the 0.29 pF series capacitance as high as in the first
* resonator.

* The output TGs open two inverter delays after the summing-node NMOS. Opened
* together, the TG's signal-dependent channel charge reaches the floating
* summing node through the capacitor and scales -y[k-2] by several percent.

* delay the output TG gates
XMsad_mid_n sad_mid sad vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsad_mid_p sad_mid sad vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsad_tgn_n sad_tgn sad_mid vss vss sg13_lv_nmos w=1u l=0.13u     ; 0.3 ns fall into 0.1 pF of TG gates
XMsad_tgn_p sad_tgn sad_mid vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsadb_mid_n sadb_mid sadb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsadb_mid_p sadb_mid sadb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsadb_tgp_n sadb_tgp sadb_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsadb_tgp_p sadb_tgp sadb_mid vdd vdd sg13_lv_pmos w=3u l=0.3u   ; 0.5 ns rise into 0.3 pF of TG gates
XMsbd_mid_n sbd_mid sbd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbd_mid_p sbd_mid sbd vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbd_tgn_n sbd_tgn sbd_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsbd_tgn_p sbd_tgn sbd_mid vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsbdb_mid_n sbdb_mid sbdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbdb_mid_p sbdb_mid sbdb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbdb_tgp_n sbdb_tgp sbdb_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsbdb_tgp_p sbdb_tgp sbdb_mid vdd vdd sg13_lv_pmos w=3u l=0.3u
XMsac_mid_n sac_mid sac vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsac_mid_p sac_mid sac vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsac_tgn_n sac_tgn sac_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsac_tgn_p sac_tgn sac_mid vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsacb_mid_n sacb_mid sacb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsacb_mid_p sacb_mid sacb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsacb_tgp_n sacb_tgp sacb_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsacb_tgp_p sacb_tgp sacb_mid vdd vdd sg13_lv_pmos w=3u l=0.3u
XMsbc_mid_n sbc_mid sbc vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbc_mid_p sbc_mid sbc vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbc_tgn_n sbc_tgn sbc_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsbc_tgn_p sbc_tgn sbc_mid vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsbcb_mid_n sbcb_mid sbcb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbcb_mid_p sbcb_mid sbcb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbcb_tgp_n sbcb_tgp sbcb_mid vss vss sg13_lv_nmos w=1u l=0.13u
XMsbcb_tgp_p sbcb_tgp sbcb_mid vdd vdd sg13_lv_pmos w=3u l=0.3u

* connect pair A direct
XMa1_sum_d top_a1 sad sump vss sg13_lv_nmos w=8u l=0.13u ng=2     ; 260 Ohm at ss on 0.3 V
XMa1_out_dn bottom_a1 sad_tgn outp vss sg13_lv_nmos w=8u l=0.5u ng=2 ; with the PMOS 1.2 kOhm at ss worst
XMa1_out_dp bottom_a1 sadb_tgp outp vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; p/n of 3 gives the lowest worst case
XMa2_sum_d top_a2 sad sumn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa2_out_dn bottom_a2 sad_tgn outn vss sg13_lv_nmos w=8u l=0.5u ng=2
XMa2_out_dp bottom_a2 sadb_tgp outn vdd sg13_lv_pmos w=24u l=0.5u ng=4

* connect pair A crossed
XMa1_sum_c top_a1 sac sumn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa1_out_cn bottom_a1 sac_tgn outn vss sg13_lv_nmos w=8u l=0.5u ng=2
XMa1_out_cp bottom_a1 sacb_tgp outn vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMa2_sum_c top_a2 sac sump vss sg13_lv_nmos w=8u l=0.13u ng=2
XMa2_out_cn bottom_a2 sac_tgn outp vss sg13_lv_nmos w=8u l=0.5u ng=2
XMa2_out_cp bottom_a2 sacb_tgp outp vdd sg13_lv_pmos w=24u l=0.5u ng=4

* connect pair B direct
XMb1_sum_d top_b1 sbd sump vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb1_out_dn bottom_b1 sbd_tgn outp vss sg13_lv_nmos w=8u l=0.5u ng=2
XMb1_out_dp bottom_b1 sbdb_tgp outp vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMb2_sum_d top_b2 sbd sumn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb2_out_dn bottom_b2 sbd_tgn outn vss sg13_lv_nmos w=8u l=0.5u ng=2
XMb2_out_dp bottom_b2 sbdb_tgp outn vdd sg13_lv_pmos w=24u l=0.5u ng=4

* connect pair B crossed
XMb1_sum_c top_b1 sbc sumn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb1_out_cn bottom_b1 sbc_tgn outn vss sg13_lv_nmos w=8u l=0.5u ng=2
XMb1_out_cp bottom_b1 sbcb_tgp outn vdd sg13_lv_pmos w=24u l=0.5u ng=4
XMb2_sum_c top_b2 sbc sump vss sg13_lv_nmos w=8u l=0.13u ng=2
XMb2_out_cn bottom_b2 sbc_tgn outp vss sg13_lv_nmos w=8u l=0.5u ng=2
XMb2_out_cp bottom_b2 sbcb_tgp outp vdd sg13_lv_pmos w=24u l=0.5u ng=4

* Reset ties the summing nodes to VREFN and shorts the outputs, so each
* storage capacitor charges to 0.3 V and is never shorted.

* hold reset
XMreset_sump sump rst refn vss sg13_lv_nmos w=4u l=0.13u      ; 0.5 ns on the 1.7 pF summing node at tt
XMreset_sumn sumn rst refn vss sg13_lv_nmos w=4u l=0.13u
XMshort_n outp rst outn vss sg13_lv_nmos w=4u l=0.5u       ; 1.2 kOhm at tt, outvotes the op-amp's drive
XMshort_p outp rstb outn vdd sg13_lv_pmos w=12u l=0.5u ng=2

* wire estimates
Cwire_sump sump vss 3f
Cwire_sumn sumn vss 3f
Cwire_outp outp vss 8f
Cwire_outn outn vss 8f
Cwire_platep platep vss 3f
Cwire_platen platen vss 3f

.ends sisbam_res2_network
