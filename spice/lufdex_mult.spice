.subckt lufdex_mult inp inn cp cn chop trim0 trim1 trim2 trim3 trim4 len16 ib it vcm_sum outp outn vdd vss
xcell inp inn cp cn chop trim0 trim1 trim2 trim3 trim4 len16 ib it outp outn cm gl vdd vss lufdex_mult_cell
xcmamp cm vcm_sum gl ib vdd vss lufdex_mult_cmamp
.ends lufdex_mult
