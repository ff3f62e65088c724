* falran_tile: eight falran_unit in a row, drawn by layout/tile.py with equal wire lengths from the
* clock to each NAND input, between the cross-coupled nodes and to each buffer; its wire loads come
* from the extracted layout (build/extracted/falran_tile.spice). Schematic = this file plus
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
.ends falran_tile
