* tos_lat2p_1 -- two-port D latch (the paper's Fig. 1 latch with a second data port, as its
* PH1 / LA blocks of Fig. 3): transparent to D1 while C1 is high, to D2 while C2 is high;
* holds while C1 = C2 = 0. C1 and C2 must not be high together (the two ports would fight).
* Q = the stored value (non-inverting). Clock inversion is local (IN1 of Fig. 1, per port).
* Internal nets named for the benches: x (storage node, = Q), xb (= !Q), c1b, c2b.
* X devices, full kit model names, d g s b. Widths and lengths in um (the models set scale=1u).
.subckt tos_lat2p_1 C1 C2 D1 D2 Q VGND VNB VPB VPWR
* IN1: local clock inverters
XMPC1 c1b C1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNC1 c1b C1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPC2 c2b C2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNC2 c2b C2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* TG1: D1 -> x while C1 is high; TG2: D2 -> x while C2 is high
XMNT1 D1 C1 x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 D1 c1b x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT2 D2 C2 x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT2 D2 c2b x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* IN3: forward inverter x -> xb
XMPF xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNF xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TI1: feedback tristate inverter xb -> x, on only while C1 = C2 = 0
XMPB1 pb1 xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB2 pb2 C2 pb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB3 x C1 pb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNB3 x c1b nb2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB2 nb2 c2b nb1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB1 nb1 xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* output inverter xb -> Q
XMPO Q xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNO Q xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tos_lat2p_1
