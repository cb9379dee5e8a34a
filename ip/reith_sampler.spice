* Bootstrapped sampling switch pair with bulk switching and hold capacitors
.subckt reith_sampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2

* Multi-finger devices put their drain on the nf/2 inner strips and their source
* on the nf/2 + 1 outer ones, each strip W/nf wide.

* bottom-plate release delay
* The bottom plate stays grounded for about 0.5 ns after phi1_b falls, while the
* gate charges from vdd through the charger and pass device. C_boot then gives up
* little charge, so the plate neither dips below vss nor lifts top_p above gate_p + vdd.
xreldp1 release_rail phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreldp2 release_delay vss release_rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreldn release_delay phi1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The MOS capacitor on the slow node is a PMOS to vdd, which is inverted while the node sits at
* vss. xreldn's channel charge at the phi1_b edge then kicks the node to -39 mV, where an NMOS
* capacitor, depleted there, let it reach -59 mV (fast_hot) and overstressed xclampp.
xreldcap vdd release_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp bot_clamp release_delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclampn bot_clamp release_delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreleasep bot_release bot_clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreleasen bot_release bot_clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main switch p
* W = 24 um keeps Ron at or below 60 ohm at ss_hot_lowv with VGS near 0.83 vdd
xmain_p hold_p gate_p inp well_p sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* bulk switches p
* charges the p-well (about 60 fF) to the input long before the gate passes vdd
xbulk_p well_p gate_p inp well_p sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwellgnd_p well_p phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bootstrap capacitor p
* 0.52 pF, sized on the drawn boosted net (about 40 fF of wiring, the top-plate n-well and the
* switch gates), keeps the boosted VGS at or above 0.83 vdd at every corner
xcboot_p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Wide charger holds top_p near vdd while the gate charges at the start of track.
xcharge_p top_p gate_p vdd top_p sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom plate p
* phi1 opens the input path before the gate discharges, so no discharge current
* flows out of inp at the sampling instant. bot_release closes it only once the
* gate has charged.
xbotin_p bot_p phi1 link_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotrel_p link_p bot_release inp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Grounded on phi1_b together with the gate discharge, so top_p follows the gate down.
* None of these diffusions sits in the p-well.
xbotgnd_p bot_p phi1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Sinks C_boot's displacement current, about 1 mA while the gate charges. At 6 um the
* bottom plate dipped to -106 mV (fast_hot) and overstressed xpgoff and xbotin, and 12 um
* halves the dip.
xbotclamp_p bot_p bot_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* gate pass device p
xpass_p gate_p pgate_p top_p top_p sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* minimum width so that the pass device opens gently and the charging current stays low
xpgon_p pgate_p phi1 bot_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lifts pgate_p at the sampling edge, against the kick from the falling gate
xpgoff_p vdd phi1_b pgate_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak, so that pgon wins at the start of track
xpgup_p pgate_p gate_p top_p top_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge p
xdiscas_p gate_p vdd mid_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the cascode width, so that mid_p stays up while the gate is still boosted
xdis_p mid_p phi1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitor p
xch1_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch2_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch3_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch4_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch5_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch6_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch7_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch8_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* main switch n
xmain_n hold_n gate_n inn well_n sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* bulk switches n
xbulk_n well_n gate_n inn well_n sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwellgnd_n well_n phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bootstrap capacitor n
xcboot_n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcharge_n top_n gate_n vdd top_n sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom plate n
xbotin_n bot_n phi1 link_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotrel_n link_n bot_release inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotgnd_n bot_n phi1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotclamp_n bot_n bot_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* gate pass device n
xpass_n gate_n pgate_n top_n top_n sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpgon_n pgate_n phi1 bot_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgoff_n vdd phi1_b pgate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgup_n pgate_n gate_n top_n top_n sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge n
xdiscas_n gate_n vdd mid_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdis_n mid_n phi1_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold capacitor n
xch1_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch2_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch3_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch4_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch5_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch6_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch7_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xch8_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends
