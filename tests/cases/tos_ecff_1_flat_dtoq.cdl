* A candidate netlist of tos_ecff_1 from the issue-15 size search (written by the project, kept as a
* test case): on the sizer's flop bench at tt its Q-fall D-to-Q curve is flat where two fine windows
* overlap, so each window's minimum sat at its edge pointing at the other (the search used to move
* between them until it gave up). tests/test_bench_window.py.
.subckt tos_ecff_1 CAPTURE CLK D Q SCA SCB SI SO TEST UPDATE VGND VNB VPB VPWR
XMPCK clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNCK clkb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPUP updb UPDATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNUP updb UPDATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPSA scab SCA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNSA scab SCA VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPTS testb TEST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNTS testb TEST VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPCP capb CAPTURE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNCP capb CAPTURE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPG1 pg1 SCB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.450 l=0.15
XMPG2 lb_cb CLK pg1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.450 l=0.15
XMNG2 lb_cb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNG1 lb_cb SCB VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN2T D clkb ph2_x VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMP2T D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.720 l=0.15
XMP2T_2 D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.720 l=0.15
XMP2F ph2_xb ph2_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.575 l=0.15
XMP2F_2 ph2_xb ph2_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.575 l=0.15
XMN2F ph2_xb ph2_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.380 l=0.15
XMN2F_2 ph2_xb ph2_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.380 l=0.15
XMP2B1 p2b1 ph2_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMP2B2 ph2_x clkb p2b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMN2B2 ph2_x CLK n2b1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN2B1 n2b1 ph2_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN1T ph2_xb CLK ph1_x VNB sky130_fd_pr__special_nfet_01v8 w=0.400 l=0.15
XMN1T_2 ph2_xb CLK ph1_x VNB sky130_fd_pr__special_nfet_01v8 w=0.400 l=0.15
XMP1T ph2_xb clkb ph1_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.440 l=0.15
XMP1U1 p1u1 SO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMP1U2 ph1_x updb p1u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMN1U2 ph1_x UPDATE n1u1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN1U1 n1u1 SO VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMP1F ph1_xb ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMN1F ph1_xb ph1_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMP1B1 p1b1 ph1_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMP1B2 p1b2 UPDATE p1b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMP1B3 ph1_x CLK p1b2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMN1B3 ph1_x clkb n1b2 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN1B2 n1b2 updb n1b1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN1B1 n1b1 ph1_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNAT1 SI SCA la_x VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMPAT1 SI scab la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNAT2 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.15
XMNAT2_2 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.15
XMNAT3 nat2 lb_cb la_x VNB sky130_fd_pr__special_nfet_01v8 w=0.395 l=0.15
XMNGG CLK CAPTURE la_g VNB sky130_fd_pr__special_nfet_01v8 w=0.365 l=0.15
XMPGG CLK capb la_g VPB sky130_fd_pr__pfet_01v8_hvt w=0.485 l=0.15
XMPGU la_g CAPTURE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAT2 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.735 l=0.15
XMPAT2_2 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.735 l=0.15
XMPAT2_3 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.735 l=0.15
XMPAF la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.780 l=0.15
XMPAF_2 la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.780 l=0.15
XMNAF la_xb la_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMNAF_2 la_xb la_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMPAB1 pab1 la_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB2 pab2 SCA pab1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB3 la_x CAPTURE pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB4 la_x lb_cb pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNAB3 la_x scab nab2 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNAB2 nab2 la_g nab1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNAB1 nab1 la_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNBT la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.450 l=0.15
XMNBT_2 la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.450 l=0.15
XMNBT_3 la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.450 l=0.15
XMNBS la_xb SCB lb_x VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPBT la_xb lb_cb lb_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.780 l=0.15
XMPBF SO lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.600 l=0.15
XMNBF SO lb_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15
XMPBB1 pbb1 SO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPBB2 pbb2 SCB pbb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPBB3 lb_x CLK pbb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNBB2 lb_x lb_cb nbb1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNBB1 nbb1 SO VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPC1 Q ph1_x cpa VPB sky130_fd_pr__pfet_01v8_hvt w=0.560 l=0.15
XMPC1_2 Q ph1_x cpa VPB sky130_fd_pr__pfet_01v8_hvt w=0.560 l=0.15
XMPC2 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.960 l=0.15
XMPC2_2 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.960 l=0.15
XMPC2_3 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.960 l=0.15
XMPCT cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMPCT_2 cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMPCT_3 cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMNC1 Q ph1_x cna VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.15
XMNC2 cna lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.540 l=0.15
XMNC2_2 cna lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.540 l=0.15
XMNC2_3 cna lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.540 l=0.15
XMNCT cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
XMNCT_2 cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
XMNCT_3 cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
XMPK1 cxb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNK1 cxb Q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPK2 Q cxb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.3
XMNK2 Q cxb nk2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.5
XMNK3 nk2 ph1_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNK4 nk2 lb_x nk4 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNK5 nk4 testb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
.ends tos_ecff_1
