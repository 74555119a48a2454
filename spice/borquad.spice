* ============================================================================
* borquad.spice   oscillator macro with its wake-up sequencer
* ============================================================================
.subckt borquad ib clk rst_n en trim0 trim1 trim2 trim3 trim4 trim5
+ out_i out_q ready vdd vss
xana ib bias_en run trim0 trim1 trim2 trim3 trim4 trim5 out_i out_q vdd vss
+ borquad_analog
xseq clk rst_n en bias_en run ready vdd vss seq
.ends borquad
