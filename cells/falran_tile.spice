* falran_tile: eight falran_unit in a row, drawn in issue 2 with equal wire lengths from the clock
* to each NAND input, between the cross-coupled nodes and to each buffer. Schematic = this file plus
* cells/falran_unit.spice. Unit k is instance xu<k> and drives q<k> (xu<k>.n1 and xu<k>.n2 are its
* cross-coupled nodes).
.subckt falran_tile ck q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw vss
xu0 ck q0 vdds vnw vss falran_unit
xu1 ck q1 vdds vnw vss falran_unit
xu2 ck q2 vdds vnw vss falran_unit
xu3 ck q3 vdds vnw vss falran_unit
xu4 ck q4 vdds vnw vss falran_unit
xu5 ck q5 vdds vnw vss falran_unit
xu6 ck q6 vdds vnw vss falran_unit
xu7 ck q7 vdds vnw vss falran_unit
cwck ck vss 8f  $ wire load, removed when drawn: clock spine along the row, about 1 fF a unit
cwq0 q0 vss 2f  $ wire load, removed when drawn: unit output to the tile's edge, equal for all
cwq1 q1 vss 2f  $ wire load, removed when drawn
cwq2 q2 vss 2f  $ wire load, removed when drawn
cwq3 q3 vss 2f  $ wire load, removed when drawn
cwq4 q4 vss 2f  $ wire load, removed when drawn
cwq5 q5 vss 2f  $ wire load, removed when drawn
cwq6 q6 vss 2f  $ wire load, removed when drawn
cwq7 q7 vss 2f  $ wire load, removed when drawn
.ends falran_tile
