* tos_sff_1 -- reference scan flip-flop (the paper's MSFF, Fig. 3(a)): system portion PH2 -> PH1,
* scan portion LA -> LB. Q = PH1's value; SO = LB's value.
* System (normal mode, SCA = SCB = UPDATE = CAPTURE = 0): PH2 is transparent while CLK is low,
*   PH1 while CLK is high: Q takes D at the rising edge of CLK.
* PH1 is two-port: port 1 takes PH2 while CLK is high, port 2 takes LB while UPDATE is high.
* LA is two-port: port 1 takes SI while SCA is high, port 2 takes PH1 while CAPTURE is high.
* LB takes LA while SCB is high. All clocks active high; two ports of a latch never open together.
* Polarity: every latch stores its value v on its output-side node <latch>_xb's complement, i.e.
*   <latch>_x is the storage node (after the data ports) and <latch>_xb = !<latch>_x.
*   ph2_x = D, ph2_xb = !D, ph1_x = !Q, ph1_xb = Q, la_x = v(LA), la_xb = !v(LA), lb_x = !SO, lb_xb = SO.
* Internal nets named for the benches: clkb, updb, scab, capb, scbb, ph2_x, ph2_xb, ph1_x, ph1_xb,
*   la_x, la_xb, lb_x, lb_xb.
* X devices, full kit model names, d g s b. Widths and lengths in um (the models set scale=1u).
.subckt tos_sff_1 CAPTURE CLK D Q SCA SCB SI SO UPDATE VGND VNB VPB VPWR
* ---- local clock inversion (IN1 of Fig. 1 for each clock)
* CLK is inverted once (IN1 of Fig. 1); clkb serves PH2 and PH1, as in tos_ecff_*.
XMPCK clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNCK clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPUP updb UPDATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNUP updb UPDATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPSA scab SCA VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSA scab SCA VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPCA capb CAPTURE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNCA capb CAPTURE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPSB scbb SCB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSB scbb SCB VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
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
* ---- PH1 (system slave, two-port): port 1 ph2_xb -> ph1_x while CLK is high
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
* output inverter ph1_x -> Q
XMPQ Q ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNQ Q ph1_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* ---- LA (scan master, two-port): port 1 SI -> la_x while SCA is high,
*      port 2 ph1_xb (PH1's value) -> la_x while CAPTURE is high
XMNAT1 SI SCA la_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAT1 SI scab la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNAT2 ph1_xb CAPTURE la_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPAT2 ph1_xb capb la_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAF la_xb la_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNAF la_xb la_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* LA feedback tristate inverter la_xb -> la_x, on while SCA = CAPTURE = 0
XMPAB1 pab1 la_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAB2 pab2 CAPTURE pab1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPAB3 la_x SCA pab2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNAB3 la_x scab nab2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNAB2 nab2 capb nab1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNAB1 nab1 la_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* ---- LB (scan slave): la_xb -> lb_x while SCB is high
XMNBT la_xb SCB lb_x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPBT la_xb scbb lb_x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPBF lb_xb lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNBF lb_xb lb_x VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* LB feedback tristate inverter lb_xb -> lb_x, on while SCB = 0
XMPBB1 pbb1 lb_xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPBB2 lb_x SCB pbb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNBB2 lb_x scbb nbb1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNBB1 nbb1 lb_xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* scan-out inverter lb_x -> SO
XMPSO SO lb_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNSO SO lb_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tos_sff_1
