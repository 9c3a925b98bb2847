* Loop sequencer

.subckt rail_seq VDD VSS CLK EN RANGE UP CKC P1 P2 BOOST SEG1 SEG2 SEG3

* ---- local gates (nested: private to rail_seq) ----
.subckt seq_inv a y vdd vss wn=0.5u wp=1u
Xn y a vss vss sg13_hv_nmos w={wn} l=0.45u
Xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends seq_inv
* NAND2: a is the input nearer the output
.subckt seq_nand2 a b y vdd vss wn=0.5u wp=1u
Xna y a n1 vss sg13_hv_nmos w={wn} l=0.45u
Xnb n1 b vss vss sg13_hv_nmos w={wn} l=0.45u
Xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u
Xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends seq_nand2
* NOR2: b is the input nearer the output
.subckt seq_nor2 a b y vdd vss wn=0.5u wp=1u
Xpa n1 a vdd vdd sg13_hv_pmos w={wp} l=0.4u
Xpb y b n1 vdd sg13_hv_pmos w={wp} l=0.4u
Xna y a vss vss sg13_hv_nmos w={wn} l=0.45u
Xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u
.ends seq_nor2
* transmission gate, on while c = 1 (cb = 0)
.subckt seq_tg a b c cb vdd vss
Xn a c b vss sg13_hv_nmos w=0.5u l=0.45u   $ small: latch nodes carry only a few fF; keeps the clock load low
Xp a cb b vdd sg13_hv_pmos w=0.5u l=0.4u    $ same: both halves pass a full 0/VDD swing
.ends seq_tg
* Negative-edge D flip-flop (master open while ck = 1), async reset: r = 1 / rn = 0 -> q = 0.
* qb is the slave's feedback inverter output (always driven).
.subckt seq_dffr d ck ckb r rn q qb vdd vss
Xt1 d m ck ckb vdd vss seq_tg
Xg1 m rn mb vdd vss seq_nand2
Xi1 mb mf vdd vss seq_inv wn=0.5u wp=0.5u   $ master keeper, clocked (no fight): smallest
Xt2 mf m ckb ck vdd vss seq_tg
Xt3 mb s ckb ck vdd vss seq_tg
Xg2 r s q vdd vss seq_nor2
Xi2 q qb vdd vss seq_inv
Xt4 qb s ck ckb vdd vss seq_tg
.ends seq_dffr
* The same flip-flop with async set: set = 1 / setn = 0 -> q = 1.
.subckt seq_dffs d ck ckb set setn q qb vdd vss
Xt1 d m ck ckb vdd vss seq_tg
Xg1 set m mb vdd vss seq_nor2
Xi1 mb mf vdd vss seq_inv wn=0.5u wp=0.5u   $ master keeper, clocked (no fight): smallest
Xt2 mf m ckb ck vdd vss seq_tg
Xt3 mb s ckb ck vdd vss seq_tg
Xg2 s setn q vdd vss seq_nand2
Xi2 q qb vdd vss seq_inv
Xt4 qb s ck ckb vdd vss seq_tg
.ends seq_dffs

* ---- clock buffer and CKC ----
Xc1 CLK ckb VDD VSS seq_inv wn=1u wp=2u      $ CLK input stage: drives CKC stage, ck stage, P1 NAND, 5 FFs
Xc2 ckb CKC VDD VSS seq_inv wn=2u wp=4u      $ CKC driver: ~50 fF of rail_cmp gates in ~0.3 ns
Xc3 ckb ck VDD VSS seq_inv wn=1u wp=2u       $ internal ck: P2 NAND and the 5 FFs' clock (~40 fF)

* ---- bottom-plate phases, overlap high ----
* Wp 2: each phase rises into ~35 fF (3 pump inverter inputs + 5 fF wire) in 0.2-0.3 ns. Wn 0.9 (stack
* of 2): its fall delay after the other phase has risen is the overlap. seq bench, range_hi=1:
* 0.38-0.41 ns ss_cold_hv, 0.44-0.48 ff_hot, 0.47-0.50 tt, 0.54-0.59 ss_cold, 0.81-0.86 ss_hot.
* Wn 0.6 gave 1.1 ns at ss_hot; Wn 1 without the wire load 0.36 ns at ff_hot. The overlap needs the
* contract load: with 2 inverter inputs it is 0.32 ns at ss_cold_hv, with 1 it is 0.26 ns (too short).
Xp1 ckb P2 P1 VDD VSS seq_nand2 wn=0.9u wp=2u  $ P1 = NAND(ckb, P2): falls only once P2 is high
Xp2 ck P1 P2 VDD VSS seq_nand2 wn=0.9u wp=2u   $ P2 = NAND(ck, P1): falls only once P1 is high

* estimated wire loads (plain C, labelled): routes to rail_cmp / rail_pump ~50 um, internal clock ~30 um
Cw_ckc CKC VSS 5f    $ estimated wire load: CKC route to rail_cmp
Cw_p1 P1 VSS 5f      $ estimated wire load: P1 route to rail_pump
Cw_p2 P2 VSS 5f      $ estimated wire load: P2 route to rail_pump
Cw_ck ck VSS 3f      $ estimated wire load: internal ck across the 5 flip-flops
Cw_ckb ckb VSS 3f    $ estimated wire load: internal ckb across the 5 flip-flops

* ---- EN, UP, RANGE inputs ----
Xe1 EN enb VDD VSS seq_inv                   $ min: static input
Xe2 enb en VDD VSS seq_inv                   $ min: async set/reset of 5 FFs (static)
Xu1 UP upb VDD VSS seq_inv wn=1u wp=2u       $ the contract's UP load: one 1/2 um inverter

* ---- Johnson counter of consecutive UPs (cleared by a sampled DOWN and by EN low) ----
Xd0 upb j3 d0 VDD VSS seq_nor2               $ min: J0' = UP & !J3
Xd1 upb j0b d1 VDD VSS seq_nor2              $ min: J1' = UP & J0
Xd2 upb j1b d2 VDD VSS seq_nor2              $ min: J2' = UP & J1
Xd3 upb j2b d3 VDD VSS seq_nor2              $ min: J3' = UP & J2
Xf0 d0 ck ckb enb en j0 j0b VDD VSS seq_dffr   $ min gates, 0.5/0.5 TGs: loads are 1-2 gates
Xf1 d1 ck ckb enb en j1 j1b VDD VSS seq_dffr   $ as Xf0
Xf2 d2 ck ckb enb en j2 j2b VDD VSS seq_dffr   $ as Xf0
Xf3 d3 ck ckb enb en j3 j3b VDD VSS seq_dffr   $ as Xf0

* ---- BOOST flip-flop: BOOST' = UP & (BOOST | (J3 & !J2)) ----
Xy1 j3b j2 c7 VDD VSS seq_nor2               $ min: c7 = J3 & !J2 (count == 7)
Xy2 bq c7 bx VDD VSS seq_nor2                $ min: bx = !(BOOST | c7)
Xy3 upb bx db VDD VSS seq_nor2               $ min: db = UP & (BOOST | c7)
Xfb db ck ckb enb en bq bqb VDD VSS seq_dffs   $ as Xf0, set (not reset) by EN low

* ---- outputs ----
Xo1 bqb BOOST VDD VSS seq_inv                $ min: BOOST to the clamp, 2 inverter inputs (static level)
Xo2 enb SEG1 VDD VSS seq_inv                 $ min: SEG1 = EN, 3 inverter inputs (static level)
Xo3 RANGE bq rb VDD VSS seq_nor2             $ min: rb = !(RANGE | BOOST)
Xo4 enb rb SEG2 VDD VSS seq_nor2             $ min: SEG2 = EN & (RANGE | BOOST), 3 inverter inputs
Xo5 enb bqb SEG3 VDD VSS seq_nor2            $ min: SEG3 = EN & BOOST, 3 inverter inputs
.ends rail_seq
