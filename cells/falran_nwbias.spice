* falran_nwbias: PROVISIONAL STAND-IN (ideal source) while the generator is designed; not for sign-off.
* vnw = vdds - 0.45 V, clipped at 0.
.subckt falran_nwbias vdds vnw vss
bnw vnw vss v = max(v(vdds, vss) - 0.45, 0)
.ends falran_nwbias
