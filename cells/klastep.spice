* klastep: the analog part of the Klastep channel macro
.subckt klastep vinp vinn vrefp vrefn vcm ibias clk run rst_int trk hold
+ trim3 trim2 trim1 trim0 d vdd vddd vss
XBIAS ibias vbp vbn vbcm vcmi vdd vss bias
* hold also selects step 2's input (the sequencer's sel_res equals hold in every window)
XCLK clk run rst_int trk hold p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b
+ rsti rstib trkq trkqb holdq holdqb trkdq trkdqb vddd vss clkgen
XMOD vinp vinn vrefp vrefn vcm vcmi vbp vbn vbcm
+ p1 p1b p1d p1db p2 p2b p2d p2db pc q1 q1b q2 q2b rsti rstib trkq trkqb trkdq trkdqb holdq holdqb
+ holdq holdqb trim0 trim1 trim2 trim3 d db vdd vddd vss modulator
.ends klastep
