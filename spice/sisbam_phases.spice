* Sisbam phase generator

.subckt sisbam_phases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd vss

* Invert the gated clock
XMclockn clock clkn vss vss sg13_lv_nmos w=1u l=0.13u
XMclockp clock clkn vdd vdd sg13_lv_pmos w=3u l=0.3u
Cwireclock clock vss 5f                                        ; wire estimate

* Latch run while clkn is high
* Every storage node in this cell is cleared by run or rstin, so the
* operating point at power-down or reset has one solution and no latch
* starts metastable.
XMenablepassn run clkn enablehold vss sg13_lv_nmos w=0.3u l=0.13u
XMenablepassp run clock enablehold vdd sg13_lv_pmos w=0.6u l=0.3u
XMenableinvn1 enableb enablehold enables vss sg13_lv_nmos w=0.5u l=0.13u
XMenableinvn2 enables run vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenableinvp1 enableb enablehold vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMenableinvp2 enableb run vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMenablen enable enableb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenablep enable enableb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMenablekeepn enable clock enablehold vss sg13_lv_nmos w=0.3u l=0.13u
XMenablekeepp enable clkn enablehold vdd sg13_lv_pmos w=0.6u l=0.3u

* Request each phase
* run enters both gates directly because clkn stays low in power-down, so
* the latch would otherwise hold its last enable.
XMrequest1n1 request1b clock request1s1 vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest1n2 request1s1 enable request1s2 vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest1n3 request1s2 run vss vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest1p1 request1b clock vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMrequest1p2 request1b enable vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMrequest1p3 request1b run vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMrequest2n1 request2b clkn request2s1 vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest2n2 request2s1 enable request2s2 vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest2n3 request2s2 run vss vss sg13_lv_nmos w=1.5u l=0.13u
XMrequest2p1 request2b clkn vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMrequest2p2 request2b enable vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMrequest2p3 request2b run vdd vdd sg13_lv_pmos w=1.5u l=0.3u

* Strobe the comparator as clk falls
XMstroben strobe request2b vss vss sg13_lv_nmos w=2u l=0.13u     ; 0.1 ns edge into 40 fF of comparator and wire
XMstrobep strobe request2b vdd vdd sg13_lv_pmos w=6u l=0.3u

* Hold off each phase until the other has fallen
XMearly1n1 early1 request1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMearly1n2 early1 phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMearly1p1 early1s request1b vdd vdd sg13_lv_pmos w=3u l=0.3u
XMearly1p2 early1 phi2 early1s vdd sg13_lv_pmos w=3u l=0.3u
XMearly2n1 early2 request2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMearly2n2 early2 phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMearly2p1 early2s request2b vdd vdd sg13_lv_pmos w=3u l=0.3u
XMearly2p2 early2 phi1 early2s vdd sg13_lv_pmos w=3u l=0.3u

* Delay each phase behind its advanced copy
* Two inverters set the advance of phi1a and phi2a, shortest at fast_hot.
* No pass gate is used as a delay, because a minimum-length pass gate has
* almost no overdrive at mid-supply at ss and its delay followed vdd most.
XMdelay1invn delay1b early1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdelay1invp delay1b early1 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMlate1n late1 delay1b vss vss sg13_lv_nmos w=3u l=0.13u
XMlate1p late1 delay1b vdd vdd sg13_lv_pmos w=9u l=0.3u
XMdelay2invn delay2b early2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdelay2invp delay2b early2 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMlate2n late2 delay2b vss vss sg13_lv_nmos w=3u l=0.13u
XMlate2p late2 delay2b vdd vdd sg13_lv_pmos w=9u l=0.3u

* Drive phi1 and phi1b
* phi1b passes an always-on transmission gate where phi1 passes an inverter,
* so both lines switch together.
XMphi1pren phi1pre late1 vss vss sg13_lv_nmos w=2u l=0.13u
XMphi1prep phi1pre late1 vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2
XMphi1n phi1 phi1pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2      ; 0.3 ns fall into 0.5 pF, no wider for leakage
XMphi1p phi1 phi1pre vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6      ; 0.3 ns rise into 0.5 pF
XMphi1bpassn late1 vdd phi1bpre vss sg13_lv_nmos w=3u l=0.13u
XMphi1bpassp late1 vss phi1bpre vdd sg13_lv_pmos w=3u l=0.13u
XMphi1bn phi1b phi1bpre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMphi1bp phi1b phi1bpre vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6

* Drive phi1a
XMphi1apren1 phi1apre early1 phi1as vss sg13_lv_nmos w=3u l=0.13u
XMphi1apren2 phi1as late1 vss vss sg13_lv_nmos w=3u l=0.13u
XMphi1aprep1 phi1apre early1 vdd vdd sg13_lv_pmos w=4u l=0.3u
XMphi1aprep2 phi1apre late1 vdd vdd sg13_lv_pmos w=4u l=0.3u
XMphi1an phi1a phi1apre vss vss sg13_lv_nmos w=5u l=0.13u       ; 0.2 ns fall into 0.3 pF
XMphi1ap phi1a phi1apre vdd vdd sg13_lv_pmos w=18u l=0.3u ng=4

* Drive phi2 and phi2b
XMphi2pren phi2pre late2 vss vss sg13_lv_nmos w=2u l=0.13u
XMphi2prep phi2pre late2 vdd vdd sg13_lv_pmos w=16u l=0.3u ng=2
XMphi2n phi2 phi2pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMphi2p phi2 phi2pre vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
XMphi2bpassn late2 vdd phi2bpre vss sg13_lv_nmos w=3u l=0.13u
XMphi2bpassp late2 vss phi2bpre vdd sg13_lv_pmos w=3u l=0.13u
XMphi2bn phi2b phi2bpre vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMphi2bp phi2b phi2bpre vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6

* Drive phi2a
XMphi2apren1 phi2apre early2 phi2as vss sg13_lv_nmos w=3u l=0.13u
XMphi2apren2 phi2as late2 vss vss sg13_lv_nmos w=3u l=0.13u
XMphi2aprep1 phi2apre early2 vdd vdd sg13_lv_pmos w=4u l=0.3u
XMphi2aprep2 phi2apre late2 vdd vdd sg13_lv_pmos w=4u l=0.3u
XMphi2an phi2a phi2apre vss vss sg13_lv_nmos w=5u l=0.13u
XMphi2ap phi2a phi2apre vdd vdd sg13_lv_pmos w=18u l=0.3u ng=4

* Open the storage window from phi1 rising to phi2 falling
* The window stays closed only in the gap between phi2 and the next phi1,
* which is when the storage count and the reset release may change.
XMwindown1 window phi1pre windows1 vss sg13_lv_nmos w=2u l=0.13u
XMwindown2 windows1 phi2pre windows2 vss sg13_lv_nmos w=2u l=0.13u
XMwindown3 windows2 clock vss vss sg13_lv_nmos w=2u l=0.13u
XMwindowp1 window phi1pre vdd vdd sg13_lv_pmos w=2u l=0.3u
XMwindowp2 window phi2pre vdd vdd sg13_lv_pmos w=2u l=0.3u
XMwindowp3 window clock vdd vdd sg13_lv_pmos w=2u l=0.3u
XMwindowbn windowb window vss vss sg13_lv_nmos w=1u l=0.13u
XMwindowbp windowb window vdd vdd sg13_lv_pmos w=3u l=0.3u
Cwirewindow window vss 5f                                       ; wire estimate
Cwirewindowb windowb vss 5f                                     ; wire estimate

* Release the reset only while the window is closed
* rstin sets resetting at once, and its release waits for the next gap
* after phi2, so the resonators leave reset with Ad next.
XMreleasepassn rstin windowb releasehold vss sg13_lv_nmos w=0.3u l=0.13u
XMreleasepassp rstin window releasehold vdd sg13_lv_pmos w=0.6u l=0.3u
XMreleaseinvn1 releaseb releasehold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMreleaseinvn2 releaseb rstin vss vss sg13_lv_nmos w=0.3u l=0.13u
XMreleaseinvp1 releasebs releasehold vdd vdd sg13_lv_pmos w=1.2u l=0.3u
XMreleaseinvp2 releaseb rstin releasebs vdd sg13_lv_pmos w=1.2u l=0.3u
XMreleasen released releaseb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMreleasep released releaseb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMreleasekeepn released window releasehold vss sg13_lv_nmos w=0.3u l=0.13u
XMreleasekeepp released windowb releasehold vdd sg13_lv_pmos w=0.6u l=0.3u
XMresettingbn1 resettingb rstin vss vss sg13_lv_nmos w=1u l=0.13u
XMresettingbn2 resettingb released vss vss sg13_lv_nmos w=1u l=0.13u
XMresettingbp1 resettingbs rstin vdd vdd sg13_lv_pmos w=3u l=0.3u
XMresettingbp2 resettingb released resettingbs vdd sg13_lv_pmos w=3u l=0.3u
XMresettingn resetting resettingb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMresettingp resetting resettingb vdd vdd sg13_lv_pmos w=4.5u l=0.3u
Cwireresetting resetting vss 5f                                 ; wire estimate

* Drive rst and rstb
XMrstpassn resettingb vdd rstpre vss sg13_lv_nmos w=1u l=0.13u
XMrstpassp resettingb vss rstpre vdd sg13_lv_pmos w=1u l=0.13u
XMrstn rst rstpre vss vss sg13_lv_nmos w=3u l=0.13u              ; 0.4 ns into 0.3 pF, done within the gap after phi2
XMrstp rst rstpre vdd vdd sg13_lv_pmos w=12u l=0.3u ng=2
XMrstbn rstb resetting vss vss sg13_lv_nmos w=3u l=0.13u
XMrstbp rstb resetting vdd vdd sg13_lv_pmos w=12u l=0.3u ng=2

* Step the storage count when the window closes
* count1 count0 runs 00, 01, 11, 10 for Ad, Bd, Ac, Bc, and resetting
* holds it at 00 on every step.
XMcount0nextn1 count0next count1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0nextn2 count0next resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0nextp1 count0nexts count1 vdd vdd sg13_lv_pmos w=1u l=0.3u
XMcount0nextp2 count0next resetting count0nexts vdd sg13_lv_pmos w=1u l=0.3u
XMcount1nextn1 count1next count0b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1nextn2 count1next resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1nextp1 count1nexts count0b vdd vdd sg13_lv_pmos w=1u l=0.3u
XMcount1nextp2 count1next resetting count1nexts vdd sg13_lv_pmos w=1u l=0.3u

* Store count0
XMcount0inn count0next window count0master vss sg13_lv_nmos w=0.3u l=0.13u
XMcount0inp count0next windowb count0master vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0masterbn1 count0masterb count0master count0masters vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0masterbn2 count0masters resettingb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0masterbp1 count0masterb count0master vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0masterbp2 count0masterb resettingb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0masterkn count0masterk count0masterb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcount0masterkp count0masterk count0masterb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0mkeepn count0masterk windowb count0master vss sg13_lv_nmos w=0.3u l=0.13u
XMcount0mkeepp count0masterk window count0master vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0outn count0masterb windowb count0slave vss sg13_lv_nmos w=0.3u l=0.13u
XMcount0outp count0masterb window count0slave vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount0n1 count0 count0slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0n2 count0 resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0p1 count0s count0slave vdd vdd sg13_lv_pmos w=3u l=0.3u
XMcount0p2 count0 resetting count0s vdd sg13_lv_pmos w=3u l=0.3u
XMcount0bn count0b count0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount0bp count0b count0 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMcount0skeepn count0b window count0slave vss sg13_lv_nmos w=0.3u l=0.13u
XMcount0skeepp count0b windowb count0slave vdd sg13_lv_pmos w=0.6u l=0.3u

* Store count1
XMcount1inn count1next window count1master vss sg13_lv_nmos w=0.3u l=0.13u
XMcount1inp count1next windowb count1master vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1masterbn1 count1masterb count1master count1masters vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1masterbn2 count1masters resettingb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1masterbp1 count1masterb count1master vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1masterbp2 count1masterb resettingb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1masterkn count1masterk count1masterb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcount1masterkp count1masterk count1masterb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1mkeepn count1masterk windowb count1master vss sg13_lv_nmos w=0.3u l=0.13u
XMcount1mkeepp count1masterk window count1master vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1outn count1masterb windowb count1slave vss sg13_lv_nmos w=0.3u l=0.13u
XMcount1outp count1masterb window count1slave vdd sg13_lv_pmos w=0.6u l=0.3u
XMcount1n1 count1 count1slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1n2 count1 resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1p1 count1s count1slave vdd vdd sg13_lv_pmos w=3u l=0.3u
XMcount1p2 count1 resetting count1s vdd sg13_lv_pmos w=3u l=0.3u
XMcount1bn count1b count1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcount1bp count1b count1 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMcount1skeepn count1b window count1slave vss sg13_lv_nmos w=0.3u l=0.13u
XMcount1skeepp count1b windowb count1slave vdd sg13_lv_pmos w=0.6u l=0.3u

* Enable each storage phase from the count
* Both direct pairs are enabled in reset and both crossed pairs disabled.
XMenadn1 enad count1 enads vss sg13_lv_nmos w=0.5u l=0.13u
XMenadn2 enad count0 enads vss sg13_lv_nmos w=0.5u l=0.13u
XMenadn3 enads resettingb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenadp1 enadsp count1 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMenadp2 enad count0 enadsp vdd sg13_lv_pmos w=1.5u l=0.3u
XMenadp3 enad resettingb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMenbdn1 enbd count1 enbds vss sg13_lv_nmos w=0.5u l=0.13u
XMenbdn2 enbd count0b enbds vss sg13_lv_nmos w=0.5u l=0.13u
XMenbdn3 enbds resettingb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenbdp1 enbdsp count1 vdd vdd sg13_lv_pmos w=1.5u l=0.3u
XMenbdp2 enbd count0b enbdsp vdd sg13_lv_pmos w=1.5u l=0.3u
XMenbdp3 enbd resettingb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMenacn1 enac resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenacn2 enac count1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenacn3 enac count0b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenacp1 enacs1 resetting vdd vdd sg13_lv_pmos w=2u l=0.3u
XMenacp2 enacs2 count1b enacs1 vdd sg13_lv_pmos w=2u l=0.3u
XMenacp3 enac count0b enacs2 vdd sg13_lv_pmos w=2u l=0.3u
XMenbcn1 enbc resetting vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenbcn2 enbc count1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenbcn3 enbc count0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMenbcp1 enbcs1 resetting vdd vdd sg13_lv_pmos w=2u l=0.3u
XMenbcp2 enbcs2 count1b enbcs1 vdd sg13_lv_pmos w=2u l=0.3u
XMenbcp3 enbc count0 enbcs2 vdd sg13_lv_pmos w=2u l=0.3u

* Gate the storage phases with the window
* The gate reads the delay nodes, one stage ahead of phi1pre and phi2pre, so
* each storage edge leaves after as many stages as its phi1 or phi2 edge.
* resettingb holds the gate open in reset.
XMgaten1 storagegate delay1b gates1 vss sg13_lv_nmos w=4u l=0.13u
XMgaten2 gates1 delay2b gates2 vss sg13_lv_nmos w=4u l=0.13u
XMgaten3 gates2 clock gates3 vss sg13_lv_nmos w=4u l=0.13u
XMgaten4 gates3 resettingb vss vss sg13_lv_nmos w=4u l=0.13u
XMgatep1 storagegate delay1b vdd vdd sg13_lv_pmos w=2u l=0.3u
XMgatep2 storagegate delay2b vdd vdd sg13_lv_pmos w=2u l=0.3u
XMgatep3 storagegate clock vdd vdd sg13_lv_pmos w=2u l=0.3u
XMgatep4 storagegate resettingb vdd vdd sg13_lv_pmos w=2u l=0.3u
Cwiregate storagegate vss 5f                                   ; wire estimate

* Drive the storage phases
XMsadpren1 sadpre storagegate sadpres vss sg13_lv_nmos w=4u l=0.13u
XMsadpren2 sadpres enad vss vss sg13_lv_nmos w=4u l=0.13u
XMsadprep1 sadpre storagegate vdd vdd sg13_lv_pmos w=6u l=0.3u
XMsadprep2 sadpre enad vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsadn sad sadpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2       ; 0.3 ns fall into 0.4 pF
XMsadp sad sadpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4         ; 0.3 ns rise into 0.4 pF
XMsadbpren sadbpre sadpre vss vss sg13_lv_nmos w=1.5u l=0.13u
XMsadbprep sadbpre sadpre vdd vdd sg13_lv_pmos w=5u l=0.3u
XMsadbn sadb sadbpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsadbp sadb sadbpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsbdpren1 sbdpre storagegate sbdpres vss sg13_lv_nmos w=4u l=0.13u
XMsbdpren2 sbdpres enbd vss vss sg13_lv_nmos w=4u l=0.13u
XMsbdprep1 sbdpre storagegate vdd vdd sg13_lv_pmos w=6u l=0.3u
XMsbdprep2 sbdpre enbd vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsbdn sbd sbdpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsbdp sbd sbdpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsbdbpren sbdbpre sbdpre vss vss sg13_lv_nmos w=1.5u l=0.13u
XMsbdbprep sbdbpre sbdpre vdd vdd sg13_lv_pmos w=5u l=0.3u
XMsbdbn sbdb sbdbpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsbdbp sbdb sbdbpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsacpren1 sacpre storagegate sacpres vss sg13_lv_nmos w=4u l=0.13u
XMsacpren2 sacpres enac vss vss sg13_lv_nmos w=4u l=0.13u
XMsacprep1 sacpre storagegate vdd vdd sg13_lv_pmos w=6u l=0.3u
XMsacprep2 sacpre enac vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsacn sac sacpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsacp sac sacpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsacbpren sacbpre sacpre vss vss sg13_lv_nmos w=1.5u l=0.13u
XMsacbprep sacbpre sacpre vdd vdd sg13_lv_pmos w=5u l=0.3u
XMsacbn sacb sacbpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsacbp sacb sacbpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsbcpren1 sbcpre storagegate sbcpres vss sg13_lv_nmos w=4u l=0.13u
XMsbcpren2 sbcpres enbc vss vss sg13_lv_nmos w=4u l=0.13u
XMsbcprep1 sbcpre storagegate vdd vdd sg13_lv_pmos w=6u l=0.3u
XMsbcprep2 sbcpre enbc vdd vdd sg13_lv_pmos w=2u l=0.3u
XMsbcn sbc sbcpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsbcp sbc sbcpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
XMsbcbpren sbcbpre sbcpre vss vss sg13_lv_nmos w=1.5u l=0.13u
XMsbcbprep sbcbpre sbcpre vdd vdd sg13_lv_pmos w=5u l=0.3u
XMsbcbn sbcb sbcbpre vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMsbcbp sbcb sbcbpre vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4

.ends sisbam_phases
