* ============================================================================
* words.ctl  Word table on a 0.5 ns grid for embranger.figures
* ============================================================================

linearize vin_src xadc.track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
let vin   = vin_src
let track = xadc.track
set wr_singlescale
set wr_vecnames
wrdata words.dat vin track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
