.subckt nestar_mux vdd vss vref ve vg1 bufin icopy itest sel_vref sel_ve sel_vg1 copy_en tap

* SELECTION DELAYS
* The long pull-down and the MOS capacitor delay the rise of the VE and VG1 requests
* only. A change between VE and VG1 therefore passes through VREF, so bufin is at VREF
* whenever it closes onto VE or VG1, and a glitch of the decoder on a simultaneous
* change of both select pins is filtered.
XMdve_n nreq_ve sel_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdve_p nreq_ve sel_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdve_cap vss nreq_ve vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreq_ve_n req_ve nreq_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMreq_ve_p req_ve nreq_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdvg1_n nreq_vg1 sel_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdvg1_p nreq_vg1 sel_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdvg1_cap vss nreq_vg1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMreq_vg1_n req_vg1 nreq_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMreq_vg1_p req_vg1 nreq_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* VREF is requested by the decoder, or while neither delayed request is up.
XMsvb_n sel_vref_b sel_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsvb_p sel_vref_b sel_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMreq_vref_n1 req_vref sel_vref_b req_vref_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMreq_vref_n2 req_vref_1 req_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMreq_vref_n3 req_vref_1 req_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMreq_vref_p1 req_vref sel_vref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMreq_vref_p2 req_vref_2 req_ve vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMreq_vref_p3 req_vref req_vg1 req_vref_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* VREF DRIVER
* A switch closes only when its own request is the only one high and the other two
* switches report open (fb low). fb is taken after the PMOS gate, so the old switch is
* fully open before the new one starts to close. Two requests high at once block each
* other until one falls. Gates use L = 0.5 um to keep normal-mode leakage low.
XMkb_vref_n1 kb_vref req_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_vref_n2 kb_vref fb_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_vref_p1 kb_vref_1 req_vref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMkb_vref_p2 kb_vref fb_vref kb_vref_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMcb_vref_n1 cb_vref req_vref cb_vref_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vref_n2 cb_vref_1 kb_ve cb_vref_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vref_n3 cb_vref_2 kb_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vref_p1 cb_vref req_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vref_p2 cb_vref kb_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vref_p3 cb_vref kb_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slow rise on gn and slow fall on fb set the break-before-make gap
XMgn_vref_n gn_vref cb_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgn_vref_p gn_vref cb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_vref_n gp_vref gn_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_vref_p gp_vref gn_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfb_vref_n fb_vref gp_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfb_vref_p fb_vref gp_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VE DRIVER
XMkb_ve_n1 kb_ve req_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_ve_n2 kb_ve fb_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_ve_p1 kb_ve_1 req_ve vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMkb_ve_p2 kb_ve fb_ve kb_ve_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMcb_ve_n1 cb_ve req_ve cb_ve_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_ve_n2 cb_ve_1 kb_vref cb_ve_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_ve_n3 cb_ve_2 kb_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_ve_p1 cb_ve req_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_ve_p2 cb_ve kb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_ve_p3 cb_ve kb_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slow rise on gn and slow fall on fb set the break-before-make gap
XMgn_ve_n gn_ve cb_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgn_ve_p gn_ve cb_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_ve_n gp_ve gn_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_ve_p gp_ve gn_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfb_ve_n fb_ve gp_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfb_ve_p fb_ve gp_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VG1 DRIVER
XMkb_vg1_n1 kb_vg1 req_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_vg1_n2 kb_vg1 fb_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkb_vg1_p1 kb_vg1_1 req_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMkb_vg1_p2 kb_vg1 fb_vg1 kb_vg1_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMcb_vg1_n1 cb_vg1 req_vg1 cb_vg1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vg1_n2 cb_vg1_1 kb_vref cb_vg1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vg1_n3 cb_vg1_2 kb_ve vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vg1_p1 cb_vg1 req_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vg1_p2 cb_vg1 kb_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcb_vg1_p3 cb_vg1 kb_ve vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slow rise on gn and slow fall on fb set the break-before-make gap
XMgn_vg1_n gn_vg1 cb_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgn_vg1_p gn_vg1 cb_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_vg1_n gp_vg1 gn_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp_vg1_p gp_vg1 gn_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfb_vg1_n fb_vg1 gp_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfb_vg1_p fb_vg1 gp_vg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SWITCHES
* L = 1 um holds the off leakage drawn from each tapped node to a few pA at fast_hot. At 0.2 to 0.7 V
* the NMOS carries the signal. Minimum width keeps the bufin load, and the charge dumped on closing, small.
XMvref_n vref gn_vref bufin vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvref_p vref gp_vref bufin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMve_n ve gn_ve bufin vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMve_p ve gp_ve bufin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvg1_n vg1 gn_vg1 bufin vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvg1_p vg1 gp_vg1 bufin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CURRENT COPY
XMcpb_n cpb copy_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcpb_p cpb copy_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcp_n cp cpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcp_p cp cpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* wide gate, so that both devices still pass a few nA in weak inversion at mid-range, 1.4 V, slow_cold
XMcopy_n icopy cp itest vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcopy_p icopy cpb itest vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAP STATE
* tap is high while any switch is closed, so it falls at the start of every
* break-before-make gap and tells the buffer to let go of bufin.
XMtapb_n1 tap_b gn_vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtapb_n2 tap_b gn_ve vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtapb_n3 tap_b gn_vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtapb_p1 tap_1 gn_vref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMtapb_p2 tap_2 gn_ve tap_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMtapb_p3 tap_b gn_vg1 tap_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMtap_n tap tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtap_p tap tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
