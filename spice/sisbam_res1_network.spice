* Sisbam first resonator network

.subckt sisbam_res1_network inp inn outp outn sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pdb vdd vss

* The cell is drawn (layout/sisbam_res1_network.py) with the sampler,
* bootstrap and DAC under it, and its wiring comes from the extraction, so
* none of them carries wire estimates.

* Every capacitor has its PLUS (top) plate on the op-amp side, because the
* bottom plate carries the larger parasitic and belongs on a driven node.

* sampling network
Xsampler inp inn platep platen sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ rst rstb pdb vdd vss sisbam_sampler

* storage pair A, 16 units of 0.25 pF each
* Each unit is its own instance because cap_cmim draws one mismatch value per instance.
XCstore_a1_1 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_2 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_3 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_4 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_5 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_6 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_7 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_8 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_9 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_10 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_11 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_12 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_13 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_14 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_15 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a1_16 top_a1 bottom_a1 cap_cmim w=12.86u l=12.86u
XCstore_a2_1 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_2 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_3 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_4 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_5 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_6 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_7 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_8 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_9 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_10 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_11 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_12 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_13 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_14 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_15 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u
XCstore_a2_16 top_a2 bottom_a2 cap_cmim w=12.86u l=12.86u

* storage pair B
XCstore_b1_1 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_2 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_3 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_4 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_5 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_6 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_7 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_8 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_9 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_10 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_11 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_12 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_13 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_14 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_15 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b1_16 top_b1 bottom_b1 cap_cmim w=12.86u l=12.86u
XCstore_b2_1 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_2 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_3 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_4 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_5 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_6 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_7 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_8 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_9 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_10 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_11 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_12 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_13 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_14 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_15 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u
XCstore_b2_16 top_b2 bottom_b2 cap_cmim w=12.86u l=12.86u

* Summing-node NMOS and output TG in series reach 470 Ohm at ss, below the
* 500 Ohm that keeps the pole of the 1 pF series capacitance above 300 MHz.
* The TG is weakest at 0.6 to 0.7 V, where both its devices starve.

* The output TGs open two inverter delays after the summing-node NMOS. Opened
* together, the TG's signal-dependent channel charge reaches the floating
* summing node through the capacitor and scales -y[k-2] by several percent.

* delay the output TG gates
XMsad_mid_n sad_mid sad vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsad_mid_p sad_mid sad vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsad_tgn_n sad_tgn sad_mid vss vss sg13_lv_nmos w=2u l=0.13u     ; 0.3 ns fall into 0.3 pF of TG gates
XMsad_tgn_p sad_tgn sad_mid vdd vdd sg13_lv_pmos w=4u l=0.3u
XMsadb_mid_n sadb_mid sadb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsadb_mid_p sadb_mid sadb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsadb_tgp_n sadb_tgp sadb_mid vss vss sg13_lv_nmos w=3u l=0.13u
XMsadb_tgp_p sadb_tgp sadb_mid vdd vdd sg13_lv_pmos w=8u l=0.3u  ; 0.5 ns rise into 0.8 pF of TG gates
XMsbd_mid_n sbd_mid sbd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbd_mid_p sbd_mid sbd vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbd_tgn_n sbd_tgn sbd_mid vss vss sg13_lv_nmos w=2u l=0.13u
XMsbd_tgn_p sbd_tgn sbd_mid vdd vdd sg13_lv_pmos w=4u l=0.3u
XMsbdb_mid_n sbdb_mid sbdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbdb_mid_p sbdb_mid sbdb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbdb_tgp_n sbdb_tgp sbdb_mid vss vss sg13_lv_nmos w=3u l=0.13u
XMsbdb_tgp_p sbdb_tgp sbdb_mid vdd vdd sg13_lv_pmos w=8u l=0.3u
XMsac_mid_n sac_mid sac vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsac_mid_p sac_mid sac vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsac_tgn_n sac_tgn sac_mid vss vss sg13_lv_nmos w=2u l=0.13u
XMsac_tgn_p sac_tgn sac_mid vdd vdd sg13_lv_pmos w=4u l=0.3u
XMsacb_mid_n sacb_mid sacb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsacb_mid_p sacb_mid sacb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsacb_tgp_n sacb_tgp sacb_mid vss vss sg13_lv_nmos w=3u l=0.13u
XMsacb_tgp_p sacb_tgp sacb_mid vdd vdd sg13_lv_pmos w=8u l=0.3u
XMsbc_mid_n sbc_mid sbc vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbc_mid_p sbc_mid sbc vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbc_tgn_n sbc_tgn sbc_mid vss vss sg13_lv_nmos w=2u l=0.13u
XMsbc_tgn_p sbc_tgn sbc_mid vdd vdd sg13_lv_pmos w=4u l=0.3u
XMsbcb_mid_n sbcb_mid sbcb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsbcb_mid_p sbcb_mid sbcb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMsbcb_tgp_n sbcb_tgp sbcb_mid vss vss sg13_lv_nmos w=3u l=0.13u
XMsbcb_tgp_p sbcb_tgp sbcb_mid vdd vdd sg13_lv_pmos w=8u l=0.3u

* connect pair A direct
XMa1_sum_d top_a1 sad sump vss sg13_lv_nmos w=32u l=0.13u ng=8      ; 65 Ohm at ss on 0.3 V
XMa1_out_dn bottom_a1 sad_tgn outp vss sg13_lv_nmos w=24u l=0.5u ng=4   ; with the PMOS 400 Ohm at ss worst
XMa1_out_dp bottom_a1 sadb_tgp outp vdd sg13_lv_pmos w=72u l=0.5u ng=12 ; p/n of 3 gives the lowest worst case
XMa2_sum_d top_a2 sad sumn vss sg13_lv_nmos w=32u l=0.13u ng=8
XMa2_out_dn bottom_a2 sad_tgn outn vss sg13_lv_nmos w=24u l=0.5u ng=4
XMa2_out_dp bottom_a2 sadb_tgp outn vdd sg13_lv_pmos w=72u l=0.5u ng=12

* connect pair A crossed
XMa1_sum_c top_a1 sac sumn vss sg13_lv_nmos w=32u l=0.13u ng=8
XMa1_out_cn bottom_a1 sac_tgn outn vss sg13_lv_nmos w=24u l=0.5u ng=4
XMa1_out_cp bottom_a1 sacb_tgp outn vdd sg13_lv_pmos w=72u l=0.5u ng=12
XMa2_sum_c top_a2 sac sump vss sg13_lv_nmos w=32u l=0.13u ng=8
XMa2_out_cn bottom_a2 sac_tgn outp vss sg13_lv_nmos w=24u l=0.5u ng=4
XMa2_out_cp bottom_a2 sacb_tgp outp vdd sg13_lv_pmos w=72u l=0.5u ng=12

* connect pair B direct
XMb1_sum_d top_b1 sbd sump vss sg13_lv_nmos w=32u l=0.13u ng=8
XMb1_out_dn bottom_b1 sbd_tgn outp vss sg13_lv_nmos w=24u l=0.5u ng=4
XMb1_out_dp bottom_b1 sbdb_tgp outp vdd sg13_lv_pmos w=72u l=0.5u ng=12
XMb2_sum_d top_b2 sbd sumn vss sg13_lv_nmos w=32u l=0.13u ng=8
XMb2_out_dn bottom_b2 sbd_tgn outn vss sg13_lv_nmos w=24u l=0.5u ng=4
XMb2_out_dp bottom_b2 sbdb_tgp outn vdd sg13_lv_pmos w=72u l=0.5u ng=12

* connect pair B crossed
XMb1_sum_c top_b1 sbc sumn vss sg13_lv_nmos w=32u l=0.13u ng=8
XMb1_out_cn bottom_b1 sbc_tgn outn vss sg13_lv_nmos w=24u l=0.5u ng=4
XMb1_out_cp bottom_b1 sbcb_tgp outn vdd sg13_lv_pmos w=72u l=0.5u ng=12
XMb2_sum_c top_b2 sbc sump vss sg13_lv_nmos w=32u l=0.13u ng=8
XMb2_out_cn bottom_b2 sbc_tgn outp vss sg13_lv_nmos w=24u l=0.5u ng=4
XMb2_out_cp bottom_b2 sbcb_tgp outp vdd sg13_lv_pmos w=72u l=0.5u ng=12

* Reset ties the summing nodes to VREFN and shorts the outputs, so each
* storage capacitor charges to 0.3 V and is never shorted.

* hold reset
XMreset_sump sump rst refn vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 1.3 ns on the 9 pF summing node at tt
XMreset_sumn sumn rst refn vss sg13_lv_nmos w=8u l=0.13u ng=2
XMshort_n outp rst outn vss sg13_lv_nmos w=8u l=0.5u ng=2    ; 600 Ohm at tt, outvotes the op-amp's drive
XMshort_p outp rstb outn vdd sg13_lv_pmos w=24u l=0.5u ng=4

.ends sisbam_res1_network
