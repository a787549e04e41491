* Sisbam feedback DAC
* Junction areas: the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute
* as, ad, ps and pd from w and ng when none is given (sg13g2_moslv_mod.lib),
* so no device here writes them. Wire loads are estimates until layout.

.subckt sisbam_dac platep platen refp refn bit bitb phi2 phi2b vdd vss

* Turn-on runs through the long series devices of each gate and turn-off
* through the short parallel ones, so a plate moves with a 1 to 2 ns edge
* that the Miller stage absorbs, while the release at the end of phi2 is fast.

* gate of refp to platep, low on phi2 and bit
XMpp_pu1 gate_pp phi2 vdd vdd sg13_lv_pmos w=1u l=0.3u    ; fast release before phi1 tracks
XMpp_pu2 gate_pp bit vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpp_pd1 gate_pp phi2 pp_stack vss sg13_lv_nmos w=0.5u l=0.13u  ; short, holds the stack off in power-down
XMpp_pd2 pp_stack bit vss vss sg13_lv_nmos w=0.15u l=1.4u  ; weak, sets the plate edge

* gate of refp to platen, low on phi2 and bitb
XMpn_pu1 gate_pn phi2 vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpn_pu2 gate_pn bitb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpn_pd1 gate_pn phi2 pn_stack vss sg13_lv_nmos w=0.5u l=0.13u
XMpn_pd2 pn_stack bitb vss vss sg13_lv_nmos w=0.15u l=1.4u

* gate of refn to platep, high on phi2 and bitb
XMnp_pu1 np_stack phi2b vdd vdd sg13_lv_pmos w=0.15u l=1.6u  ; weak, sets the plate edge
XMnp_pu2 gate_np bit np_stack vdd sg13_lv_pmos w=0.5u l=0.3u
XMnp_pd1 gate_np phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; fast release before phi1 tracks
XMnp_pd2 gate_np bit vss vss sg13_lv_nmos w=0.5u l=0.13u

* gate of refn to platen, high on phi2 and bit
XMnn_pu1 nn_stack phi2b vdd vdd sg13_lv_pmos w=0.15u l=1.6u
XMnn_pu2 gate_nn bitb nn_stack vdd sg13_lv_pmos w=0.5u l=0.3u
XMnn_pd1 gate_nn phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnn_pd2 gate_nn bitb vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference switches
XMrefp_p platep gate_pp refp vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; 250 Ohm at ss, 1 pF settles in 0.3 ns
XMrefn_p platep gate_np refn vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 260 Ohm at ss
XMrefp_n platen gate_pn refp vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMrefn_n platen gate_nn refn vss sg13_lv_nmos w=8u l=0.13u ng=2

.ends sisbam_dac
