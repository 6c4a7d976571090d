* Behavioural stand-ins for the lane's cells, same names and ports as cells/.
* Bench use only: they close the lane testbench before the transistor cells
* exist, and any one of them can replace its cell to isolate a failure.

.param bh_td=20p

.model bh_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model bh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model bh_dff d_dff(clk_delay={bh_td} set_delay={bh_td} reset_delay={bh_td} rise_delay=1p fall_delay=1p ic=0)
.model bh_nand d_nand(rise_delay={bh_td} fall_delay={bh_td})
.model bh_and d_and(rise_delay={bh_td} fall_delay={bh_td})
.model bh_or d_or(rise_delay={bh_td} fall_delay={bh_td})
.model bh_inv d_inverter(rise_delay={bh_td} fall_delay={bh_td})
.model bh_xor d_xor(rise_delay={bh_td} fall_delay={bh_td})
.model bh_srl d_srlatch(sr_delay={bh_td} enable_delay={bh_td} set_delay={bh_td} reset_delay={bh_td} ic=0 rise_delay=1p fall_delay=1p)

* TRANSMITTER
.subckt tx_ser2 d0 d1 clk q VDD VSS
* both inputs taken at the rising edge, d0 out while clk is high
A1 [d0 d1 clk] [e0 e1 c] bh_adc
A2 e0 c null null h0 null bh_dff
A3 e1 c null null h1 null bh_dff
A4 c cb bh_inv
A5 [c h0] a0 bh_and
A6 [cb h1] a1 bh_and
A7 [a0 a1] o bh_or
A8 [o] [q] bh_dac
.ends tx_ser2

.subckt tx_mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q VDD VSS
* d0 and d1 retimed on ck270, d2 and d3 on ck90, then one window each
A1 [d0 d1 d2 d3 ck0 ck90 ck180 ck270] [e0 e1 e2 e3 c0 c90 c180 c270] bh_adc
A2 e0 c270 null null h0 null bh_dff
A3 e1 c270 null null h1 null bh_dff
A4 e2 c90 null null h2 null bh_dff
A5 e3 c90 null null h3 null bh_dff
A6 c90 n90 bh_inv
A7 c180 n180 bh_inv
A8 c270 n270 bh_inv
A9 c0 n0 bh_inv
A10 [c0 n90 h0] a0 bh_and
A11 [c90 n180 h1] a1 bh_and
A12 [c180 n270 h2] a2 bh_and
A13 [c270 n0 h3] a3 bh_and
A14 [a0 a1 a2 a3] o bh_or
A15 [o] [q] bh_dac
.ends tx_mux4

.subckt tx_drv in pad VDD VSS
B1 x VSS V = V(in) > V(VDD)/2 ? V(VDD) : 0
R1 x y 1k
C1 y VSS 30f
B2 z VSS V = V(y)
R2 z pad 50
.ends tx_drv

.subckt pad_esd pad VDD VSS
C1 pad VSS 200f
.ends pad_esd

* RECEIVER, DATA
.subckt rx_term pad vtt VSS
R1 pad vtt 50
.ends rx_term

.subckt rx_calmux pad vref cal out VDD VSS
B1 x VSS V = V(cal) > V(VDD)/2 ? V(vref) : V(pad)
R1 x out 200
C1 out VSS 10f
.ends rx_calmux

.subckt slicer in ref clk t0 t1 t2 t3 t4 t5 outp outn VDD VSS
* threshold moves 1.25 mV a code about code 32
B1 decision VSS V = (V(in) - V(ref) - 1.25m * (V(t0) + 2*V(t1) + 4*V(t2) + 8*V(t3) + 16*V(t4) + 32*V(t5)) / V(VDD) + 40m) > 0 ? V(VDD) : 0
A1 [decision clk] [decision_d clk_d] bh_adc
A2 decision_d clk_d null null held held_b bh_dff
A3 [held clk_d] outp_d bh_nand
A4 [held_b clk_d] outn_d bh_nand
A5 [outp_d outn_d] [outp outn] bh_dac
.ends slicer

.subckt sr_latch sb rb q qb VDD VSS
A1 [sb rb VDD] [sb_d rb_d enable] bh_adc
A2 sb_d sb_b bh_inv
A3 rb_d rb_b bh_inv
A4 sb_b rb_b enable null null q_d qb_d bh_srl
A5 [q_d qb_d] [q qb] bh_dac
.ends sr_latch

.subckt rx_demux d0 d1 d2 d3 ck0 ck90 ck180 ck270 clk250 q0 q1 q2 q3 q4 q5 q6 q7 VDD VSS
A1 [d0 d1 d2 d3 ck0 ck180 clk250] [e0 e1 e2 e3 c0 c180 c250] bh_adc
* d0 and d1 onto ck180, then all four onto ck0
A2 e0 c180 null null a0 null bh_dff
A3 e1 c180 null null a1 null bh_dff
A4 a0 c0 null null b0 null bh_dff
A5 a1 c0 null null b1 null bh_dff
A6 e2 c0 null null b2 null bh_dff
A7 e3 c0 null null b3 null bh_dff
A8 b0 c0 null null o0 null bh_dff
A9 b1 c0 null null o1 null bh_dff
A10 b2 c0 null null o2 null bh_dff
A11 b3 c0 null null o3 null bh_dff
* 1:2 on the ck180 edge inside the high half of clk250
A12 [c180 c250] wclk bh_and
A13 o0 wclk null null w0 null bh_dff
A14 o1 wclk null null w1 null bh_dff
A15 o2 wclk null null w2 null bh_dff
A16 o3 wclk null null w3 null bh_dff
A17 b0 wclk null null w4 null bh_dff
A18 b1 wclk null null w5 null bh_dff
A19 b2 wclk null null w6 null bh_dff
A20 b3 wclk null null w7 null bh_dff
A21 [w0 w1 w2 w3 w4 w5 w6 w7] [q0 q1 q2 q3 q4 q5 q6 q7] bh_dac
.ends rx_demux

* RECEIVER, CLOCK
.subckt clk_amp in out VDD VSS
B1 x VSS V = V(VDD) / 2 * (1 + tanh((V(in) - V(VDD) / 2) / 0.02))
R1 x out 1k
C1 out VSS 25f
.ends clk_amp

.subckt pulse_inj clk sel0 sel1 en p0 p1 p2 p3 VDD VSS
* smooth analog XOR of clk and clk 110 ps late, so the pulse edges carry no
* time-step jitter; the delay is an ideal line behind a buffer
B1 level VSS V = 0.5 * (1 + tanh((V(clk) - V(VDD) / 2) / 0.02))
T1 level VSS late VSS Z0=1k TD=110p
R1 late VSS 1k
B2 pulse VSS V = V(level) + V(late) - 2 * V(level) * V(late)
B3 s0 VSS V = V(sel0) > V(VDD) / 2 ? 1 : 0
B4 s1 VSS V = V(sel1) > V(VDD) / 2 ? 1 : 0
B9 on VSS V = V(en) > V(VDD) / 2 ? V(pulse) : 0
B5 x0 VSS V = V(VDD) * V(on) * (1 - V(s0)) * (1 - V(s1))
B6 x1 VSS V = V(VDD) * V(on) * V(s0) * (1 - V(s1))
B7 x2 VSS V = V(VDD) * V(on) * (1 - V(s0)) * V(s1)
B8 x3 VSS V = V(VDD) * V(on) * V(s0) * V(s1)
R2 x0 p0 100
R3 x1 p1 100
R4 x2 p2 100
R5 x3 p3 100
C2 p0 VSS 10f
C3 p1 VSS 10f
C4 p2 VSS 10f
C5 p3 VSS 10f
.ends pulse_inj

.subckt ilo p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 VDD VSS
* pK sets the rising edge of ph(90K); ideal lines shift it onto ph0
T0 p0 VSS r0 VSS Z0=1k TD=1p
T1 p1 VSS r1 VSS Z0=1k TD=1500p
T2 p2 VSS r2 VSS Z0=1k TD=1000p
T3 p3 VSS r3 VSS Z0=1k TD=500p
R0 r0 VSS 1k
R1 r1 VSS 1k
R2 r2 VSS 1k
R3 r3 VSS 1k
B1 set VSS V = max(max(V(r0), V(r1)), max(V(r2), V(r3)))
T4 set VSS clear VSS Z0=1k TD=1000p
R4 clear VSS 1k
A1 [set clear VDD] [s c enable] bh_adc
A2 s c enable null null o0 null bh_srl
A3 [o0] [ph0] bh_dac
T5 ph0 VSS d90 VSS Z0=1k TD=500p
T6 ph0 VSS d180 VSS Z0=1k TD=1000p
T7 ph0 VSS d270 VSS Z0=1k TD=1500p
R5 d90 VSS 1k
R6 d180 VSS 1k
R7 d270 VSS 1k
B2 ph90 VSS V = V(d90)
B3 ph180 VSS V = V(d180)
B4 ph270 VSS V = V(d270)
R8 tune VSS 10k
.ends ilo

.subckt ilo_dac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune VDD VSS
* 55 base units and the code, times 2, 3, 5 or 6 legs of 68 nA as c0 and c1 select
B1 VDD tune I = 68n * (2 + (V(c0) > V(VDD) / 2 ? 1 : 0) + 3 * (V(c1) > V(VDD) / 2 ? 1 : 0))
+ * (55 + (V(d0) + 2*V(d1) + 4*V(d2) + 8*V(d3) + 16*V(d4) + 32*V(d5) + 64*V(d6)) / V(VDD))
.ends ilo_dac

.subckt clk_buf in t0 t1 t2 t3 t4 t5 t6 t7 out VDD VSS
* RC delay whose resistor follows the code, about 3.4 ps a code
B1 VSS x I = (V(in) - V(x)) / (14.4k + 490 * (V(t0) + 2*V(t1) + 4*V(t2) + 8*V(t3) + 16*V(t4) + 32*V(t5) + 64*V(t6) + 128*V(t7)) / V(VDD))
C1 x VSS 10f
B2 y VSS V = V(VDD) / 2 * (1 + tanh((V(x) - V(VDD) / 2) / 0.02))
R1 y out 1k
C2 out VSS 20f
.ends clk_buf

.subckt clk_div2 in out VDD VSS
A1 [in] [c] bh_adc
A2 qb c null null q qb bh_dff
A3 [q] [out] bh_dac
.ends clk_div2
