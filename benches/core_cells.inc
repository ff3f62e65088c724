* The cells of falran_core, for the whole-macro decks (leaves first, then the levels above).
.include ../cells/falran_nwbias.spice
.include ../cells/falran_unit.spice
.include ../cells/falran_tile.spice
.include ../cells/falran_clktree.spice
.include ../cells/falran_xor.spice
.include ../cells/falran_xortree.spice
.include ../cells/falran_sff.spice
.include ../cells/falran_power.spice
.include ../cells/falran_por.spice
.include ../cells/falran_aon.spice
.include ../cells/falran_core.spice
