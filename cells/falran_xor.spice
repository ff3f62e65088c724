* falran_xor: single-rail transmission-gate XOR, y = a XOR b, on VDDS.
* Both inputs see one equal inverter (gate load only, no pass path back into the
* driver), so a and b load the unit buffers alike and every level restores its
* levels. Behind them a 6-transistor transmission-gate XOR works on the internal,
* inverter-driven nodes an = NOT a and bn = NOT b, with its own inverter ap = NOT an:
*   an = 0: the gate passes bn           -> y = bn          = a XOR b
*   an = 1: the pair inverts bn from an/ap -> y = NOT bn     = a XOR b
* y is one switch away from an inverter output, so a tree of these does not build up
* series resistance from level to level. Input stage of a and of b (for the dummy
* load in falran_unit): one inverter, nmos 0.3u / pmos 0.6u, l = 0.13u.
.subckt falran_xor a b y vdds vss
* input inverters: they drive y through one switch onto up to 17 fF of tree wire (levels 5, 6),
* so 2x minimum; the unit buffer (0.3u/0.6u) sees a fanout of one
xmpa an a vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ a input, pmos 2x for equal edges
xmna an a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ a input, 2x minimum: drives y through the pair
xmpb bn b vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ b input, same as a: equal load on both unit buffers
xmnb bn b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ b input, same as a: drives y through the gate
* the XOR's own inverter: second polarity of the select
xmpc ap an vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives one switch gate and one pair source
xmnc ap an vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ same as the input inverters: drives y through the pair
* transmission gate: y = bn while an = 0
xmtn y ap bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ equal to the inverter nmos it is in series with
xmtp y an bn vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ 2x the nmos: passes the 1 half of the swing
* pass pair: y = NOT bn while an = 1 (sources an = 1 and ap = 0 act as its rails)
xmqp y bn an vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ passes an = 1 when bn = 0
xmqn y bn ap vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ passes ap = 0 when bn = 1
cwan an vss 0.5f  $ wire load, removed when drawn
cwbn bn vss 0.5f  $ wire load, removed when drawn
cwap ap vss 0.5f  $ wire load, removed when drawn
cwy y vss 1f      $ wire load, removed when drawn
.ends falran_xor
