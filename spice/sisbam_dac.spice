* Sisbam feedback DAC

.subckt sisbam_dac platep platen refp refn bit bitb phi2 phi2b vdd vss
+ refp_w=0.5u refp_l=8u refn_w=0.5u refn_l=8u

* A poly resistor between the switches and each plate sets the plate edge
* with the plate's own capacitance, so the edge follows the resistor and
* hardly the corner. The defaults give 4.2 kOhm for a 0.125 pF plate, and a
* larger plate passes its own size.

* gate of refp to platep, low on phi2 and bit
XMpp_p1 gate_pp phi2 vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpp_p2 gate_pp bit vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpp_n1 gate_pp phi2 pp_stack vss sg13_lv_nmos w=4u l=0.13u   ; 0.2 ns fall into the switch gate
XMpp_n2 pp_stack bit vss vss sg13_lv_nmos w=4u l=0.13u

* gate of refp to platen, low on phi2 and bitb
XMpn_p1 gate_pn phi2 vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpn_p2 gate_pn bitb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMpn_n1 gate_pn phi2 pn_stack vss sg13_lv_nmos w=4u l=0.13u
XMpn_n2 pn_stack bitb vss vss sg13_lv_nmos w=4u l=0.13u

* gate of refn to platep, high on phi2 and bitb
XMnp_p1 np_stack phi2b vdd vdd sg13_lv_pmos w=12u l=0.3u  ; full gate soon, the refn switch needs all of it
XMnp_p2 gate_np bit np_stack vdd sg13_lv_pmos w=12u l=0.3u
XMnp_n1 gate_np phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnp_n2 gate_np bit vss vss sg13_lv_nmos w=0.5u l=0.13u

* gate of refn to platen, high on phi2 and bit
XMnn_p1 nn_stack phi2b vdd vdd sg13_lv_pmos w=12u l=0.3u
XMnn_p2 gate_nn bitb nn_stack vdd sg13_lv_pmos w=12u l=0.3u
XMnn_n1 gate_nn phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMnn_n2 gate_nn bitb vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference switches
XMrefp_p refp_p gate_pp refp vdd sg13_lv_pmos w=48u l=0.13u ng=12  ; wide, so the plate resistor sets the edge
XMrefn_p refn_p gate_np refn vss sg13_lv_nmos w=64u l=0.13u ng=16   ; wider still, its 0.3 V source leaves 0.2 V of overdrive at ss
XMrefp_n refp_n gate_pn refp vdd sg13_lv_pmos w=48u l=0.13u ng=12
XMrefn_n refn_n gate_nn refn vss sg13_lv_nmos w=64u l=0.13u ng=16

* plate resistors
XRrefp_p refp_p platep vss rppd w={refp_w} l={refp_l}
XRrefn_p refn_p platep vss rppd w={refn_w} l={refn_l}
XRrefp_n refp_n platen vss rppd w={refp_w} l={refp_l}
XRrefn_n refn_n platen vss rppd w={refn_w} l={refn_l}

.ends sisbam_dac
