* Kept from git 8b1a77e:cells/tos_ecff_1/tos_ecff_1.cdl (issue 15): the old EC flop, whose LA D port closed three gate delays after CLK rose (hold race, the C-element kept the previous Q): check_hold must fail on it.
* tos_ecff_1 -- BISER error-correcting scan flip-flop (the paper's EC design, Fig. 5), drive 1.
* The reference scan flop tos_sff_1 with the scan portion reused as a redundant flop:
*   gating: an OR gate in LB's clock path  lb_c  = SCB | CLK,
*           an AND gate in LA's clock path la_c2 = CAPTURE & !CLK (LA's second clock port C2),
*   LA's second data port rerouted from PH1 to D,
*   C: O1 (PH1, ph1_x) and O2 (LB, lb_x) join in an inverting C-element with keeper driving Q;
*      TEST high bypasses O2's device in each stack, so Q follows O1 alone.
* Modes (clocks active high):
*   normal  SCA = SCB = UPDATE = TEST = 0, CAPTURE = 1: PH2 and LA are transparent while CLK is
*           low, PH1 and LB while CLK is high: two master-slave flops on D in parallel; Q takes D
*           at the rising edge of CLK; an upset of either PH1 or LB alone is held off Q by C.
*   test    TEST = 1, CLK low while scanning: SCA loads SI into LA, SCB moves LA into LB (SO),
*           UPDATE moves LB into PH1 (Q), a CLK pulse captures D into PH1 (Q), CAPTURE (with
*           CLK low) loads D into LA -- D must still hold the captured value (LA's port 2 is D).
*   economy CAPTURE = 0, SCB = 1, TEST = 1 (SCA = UPDATE = 0): LA opaque, LB transparent, neither
*           toggles; Q follows the system flop PH2 -> PH1 alone.
* Polarity: <latch>_x is a latch's storage node, <latch>_xb = !<latch>_x.
*   ph2_x = D, ph2_xb = !D, ph1_x = O1 = !Q, la_x = v(LA), la_xb = !v(LA), lb_x = O2 = !SO,
*   lb_xb = SO, cx = Q (C-element node), cxb = !Q.
* Internal nets named for the benches: clkb, updb, scab, testb, la_c2, la_c2b, lb_c, lb_cb, ph2_x,
*   ph2_xb, ph1_x, ph1_xb, la_x, la_xb, lb_x, lb_xb, cx, cxb.
* X devices, full kit model names, d g s b. Widths and lengths in um (the models set scale=1u).
.subckt tos_ecff_1 CAPTURE CLK D Q SCA SCB SI SO TEST UPDATE VGND VNB VPB VPWR
* ---- local clock inversion
XMPCK clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNCK clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPUP updb UPDATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNUP updb UPDATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPSA scab SCA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSA scab SCA VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPTS testb TEST VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNTS testb TEST VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- gating: AND in LA's clock path, la_c2 = CAPTURE & clkb (NAND la_c2b, then inverter)
XMPG1 la_c2b CAPTURE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPG2 la_c2b clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNG2 la_c2b clkb ng1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG1 ng1 CAPTURE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPG3 la_c2 la_c2b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNG3 la_c2 la_c2b VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- gating: OR in LB's clock path, lb_c = SCB | CLK (NOR lb_cb, then inverter)
XMPG4 pg4 SCB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPG5 lb_cb CLK pg4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNG5 lb_cb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNG4 lb_cb SCB VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPG6 lb_c lb_cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNG6 lb_c lb_cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- PH2 (system master): D -> ph2_x while CLK is low
XMN2T D clkb ph2_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2T D CLK ph2_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2F ph2_xb ph2_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2F ph2_xb ph2_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PH2 feedback tristate inverter ph2_xb -> ph2_x, on while CLK is high
XMP2B1 p2b1 ph2_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2B2 ph2_x clkb p2b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2B2 ph2_x CLK n2b1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2B1 n2b1 ph2_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- PH1 (system slave, two-port, output O1 = ph1_x): port 1 ph2_xb -> ph1_x while CLK is high
XMN1T ph2_xb CLK ph1_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1T ph2_xb clkb ph1_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* PH1 port 2: clocked inverter lb_xb -> ph1_x while UPDATE is high (LB -> PH1)
XMP1U1 p1u1 lb_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1U2 ph1_x updb p1u1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1U2 ph1_x UPDATE n1u1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1U1 n1u1 lb_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1F ph1_xb ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1F ph1_xb ph1_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PH1 feedback tristate inverter ph1_xb -> ph1_x, on while CLK = UPDATE = 0
XMP1B1 p1b1 ph1_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1B2 p1b2 UPDATE p1b1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1B3 ph1_x CLK p1b2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1B3 ph1_x clkb n1b2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1B2 n1b2 updb n1b1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN1B1 n1b1 ph1_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- LA (scan master, two-port): port 1 SI -> la_x while SCA is high,
*      port 2 (rerouted) D -> la_x while la_c2 = CAPTURE & !CLK is high
XMNAT1 SI SCA la_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAT1 SI scab la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNAT2 D la_c2 la_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAT2 D la_c2b la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAF la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNAF la_xb la_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* LA feedback tristate inverter la_xb -> la_x, on while SCA = la_c2 = 0
XMPAB1 pab1 la_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAB2 pab2 la_c2 pab1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAB3 la_x SCA pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNAB3 la_x scab nab2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNAB2 nab2 la_c2b nab1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNAB1 nab1 la_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- LB (scan slave, output O2 = lb_x): la_xb -> lb_x while lb_c = SCB | CLK is high
XMNBT la_xb lb_c lb_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBT la_xb lb_cb lb_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPBF lb_xb lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNBF lb_xb lb_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* LB feedback tristate inverter lb_xb -> lb_x, on while lb_c = 0
XMPBB1 pbb1 lb_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPBB2 lb_x lb_c pbb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNBB2 lb_x lb_cb nbb1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNBB1 nbb1 lb_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* scan-out inverter lb_x -> SO
XMPSO SO lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNSO SO lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- C: inverting C-element of O1 = ph1_x and O2 = lb_x, node cx (= Q)
XMPCA cpa ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPCB cx lb_x cpa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNCB cx lb_x cna VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNCA cna ph1_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* C gating: TEST = 1 bypasses O2's device in each stack (O2 becomes a don't-care)
XMPCT cx testb cpa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNCT cx TEST cna VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* keeper: forward inverter cx -> cxb, weak long-L feedback inverter cxb -> cx
XMPK1 cxb cx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNK1 cxb cx VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPK2 cx cxb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
XMNK2 cx cxb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
* output inverter cxb -> Q
XMPO Q cxb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNO Q cxb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tos_ecff_1
