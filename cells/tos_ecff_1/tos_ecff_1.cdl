* tos_ecff_1 -- BISER error-correcting scan flip-flop (the paper's EC design, Fig. 5), drive 1.
* The reference scan flop tos_sff_1's latches (system PH2 -> PH1, scan LA -> LB), the scan half
* reused as a second flop on D, and an inverting C-element with keeper driving Q itself.
* Clocks (all active high; the paper's gating):
*   PH2: D while CLK = 0            (TG: n clkb, p CLK)
*   PH1: PH2 while CLK = 1          (TG: n CLK, p clkb); LB while UPDATE = 1 (clocked inverter from SO)
*   LA:  SI while SCA = 1; D while CAPTURE & !CLK (the paper's AND gate, made so that LA's D port
*        closes on CLK's own edge as PH2's does: no hold race between the two masters): n side
*        CAPTURE then lb_cb in series, p side one pfet on la_g = CAPTURE ? CLK : 1 (CLK passed by
*        a transmission gate while CAPTURE = 1, pulled high while CAPTURE = 0); LA's feedback
*        pull-down is off while SCA or !la_g
*   LB:  LA while SCB | CLK         (the paper's OR gate: lb_cb = NOR(CLK, SCB) for the pfet and
*        LA's n side; nfets on CLK and on SCB in parallel)
*   Q  = C(O1 = ph1_x, O2 = lb_x): the C-element's stacks drive Q (O2 at the rail, O1 at Q);
*        TEST = 1 bypasses O2's device in each stack (Q follows PH1 alone).
*   keeper: cxb = !Q; a weak (long) pfet on cxb holds Q = 1; the pull-down n(cxb) (long) conducts
*        only through O1 or (O2 and !TEST), so it never fights Q rising once both inputs agree,
*        nor in test or economy mode, whatever LB holds.
*   SO = LB's forward inverter (lb_x -> SO), which also feeds LB's feedback and PH1's UPDATE port.
* Modes: normal  SCA = SCB = UPDATE = TEST = 0, CAPTURE = 1: two master-slave flops on D, Q = C.
*        test    TEST = 1, CLK low while scanning: SCA loads SI into LA, SCB moves LA into LB (SO),
*                UPDATE moves LB into PH1 (Q), a CLK pulse captures D into PH1 (and LA into LB),
*                CAPTURE (CLK low) loads D into LA.
*        economy CAPTURE = 0, SCB = 1, TEST = 1: lb_cb = 0 and la_g = 1 shut LA's D port, LA holds, LB is
*                transparent to it: the scan half does not toggle; Q follows PH2 -> PH1 alone.
* Polarity: ph2_x = D, ph2_xb = !D, ph1_x = O1 = !Q, ph1_xb = Q, la_x = v(LA), la_xb = !v(LA),
*   lb_x = O2 = !SO, cxb = !Q.
* Transistors: 76 (fingers of one device merged; 99 drawn: p at most 1.0 um, n 0.65 um a finger).
* X devices, full kit model names, d g s b. Widths and lengths in um (the models set scale=1u).
.subckt tos_ecff_1 CAPTURE CLK D Q SCA SCB SI SO TEST UPDATE VGND VNB VPB VPWR
* ---- local inversions of CLK, UPDATE, SCA, TEST, CAPTURE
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
* ---- the OR gate of LB's clock: lb_cb = NOR(CLK, SCB)
XMPG1 pg1 SCB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPG2 lb_cb CLK pg1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNG2 lb_cb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15
XMNG1 lb_cb SCB VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
* ---- PH2 (system master): D -> ph2_x while CLK = 0; feedback while CLK = 1
XMN2T D clkb ph2_x VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMP2T D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.710 l=0.15
XMP2T_2 D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.710 l=0.15
XMP2T_3 D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.710 l=0.15
XMP2F ph2_xb ph2_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.745 l=0.15
XMP2F_2 ph2_xb ph2_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.745 l=0.15
XMN2F ph2_xb ph2_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.380 l=0.15
XMN2F_2 ph2_xb ph2_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.380 l=0.15
XMP2B1 p2b1 ph2_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMP2B2 ph2_x clkb p2b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMN2B2 ph2_x CLK n2b1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMN2B1 n2b1 ph2_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
* ---- PH1 (system slave, O1 = ph1_x): ph2_xb while CLK = 1; SO (LB) while UPDATE = 1; feedback while CLK = UPDATE = 0
XMN1T ph2_xb CLK ph1_x VNB sky130_fd_pr__special_nfet_01v8 w=0.400 l=0.15
XMN1T_2 ph2_xb CLK ph1_x VNB sky130_fd_pr__special_nfet_01v8 w=0.400 l=0.15
XMP1T ph2_xb clkb ph1_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.570 l=0.15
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
* ---- LA (scan master): SI while SCA = 1; D while CAPTURE & !CLK; feedback otherwise
XMNAT1 SI SCA la_x VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.15
XMPAT1 SI scab la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNAT2 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.630 l=0.15
XMNAT2_2 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.630 l=0.15
XMNAT2_3 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.630 l=0.15
XMNAT2_4 D CAPTURE nat2 VNB sky130_fd_pr__nfet_01v8 w=0.630 l=0.15
XMNAT3 nat2 lb_cb la_x VNB sky130_fd_pr__special_nfet_01v8 w=0.395 l=0.15
* la_g = CAPTURE ? CLK : 1 (the p side of LA's D port)
XMNGG CLK CAPTURE la_g VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPGG CLK capb la_g VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPGU la_g CAPTURE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAT2 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.740 l=0.15
XMPAT2_2 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.740 l=0.15
XMPAT2_3 D la_g la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.740 l=0.15
* LA forward inverter; feedback: pull-up off while SCA or (CAPTURE and lb_cb), pull-down off while SCA or !la_g
XMPAF la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.860 l=0.15
XMPAF_2 la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.860 l=0.15
XMNAF la_xb la_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.370 l=0.15
XMNAF_2 la_xb la_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.370 l=0.15
XMPAB1 pab1 la_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB2 pab2 SCA pab1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB3 la_x CAPTURE pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPAB4 la_x lb_cb pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNAB3 la_x scab nab2 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNAB2 nab2 la_g nab1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNAB1 nab1 la_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
* ---- LB (scan slave, O2 = lb_x): la_xb while SCB | CLK; forward inverter drives SO
XMNBT la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
XMNBT_2 la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
XMNBT_3 la_xb CLK lb_x VNB sky130_fd_pr__nfet_01v8 w=0.445 l=0.15
XMNBS la_xb SCB lb_x VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPBT la_xb lb_cb lb_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.940 l=0.15
XMPBF SO lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.535 l=0.15
XMNBF SO lb_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.370 l=0.15
XMPBB1 pbb1 SO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPBB2 pbb2 SCB pbb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMPBB3 lb_x CLK pbb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNBB2 lb_x lb_cb nbb1 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNBB1 nbb1 SO VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
* ---- C-element driving Q (O1 at Q, O2 and the TEST bypass at the rails)
XMPC1 Q ph1_x cpa VPB sky130_fd_pr__pfet_01v8_hvt w=0.750 l=0.15
XMPC1_2 Q ph1_x cpa VPB sky130_fd_pr__pfet_01v8_hvt w=0.750 l=0.15
XMPC2 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.900 l=0.15
XMPC2_2 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.900 l=0.15
XMPC2_3 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.900 l=0.15
XMPC2_4 cpa lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.900 l=0.15
XMPCT cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMPCT_2 cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMPCT_3 cpa testb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.920 l=0.15
XMNC1 Q ph1_x cna VNB sky130_fd_pr__nfet_01v8 w=0.650 l=0.15
XMNC2 cna lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMNC2_2 cna lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XMNCT cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
XMNCT_2 cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
XMNCT_3 cna TEST VGND VNB sky130_fd_pr__nfet_01v8 w=0.600 l=0.15
* ---- keeper: cxb = !Q, weak pull-up, pull-down through O1 or (O2 and !TEST)
XMPK1 cxb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.15
XMNK1 cxb Q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMPK2 Q cxb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.420 l=0.3
XMNK2 Q cxb nk2 VNB sky130_fd_pr__nfet_01v8 w=0.420 l=0.5
XMNK3 nk2 ph1_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNK4 nk2 lb_x nk4 VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
XMNK5 nk4 testb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.360 l=0.15
.ends tos_ecff_1
