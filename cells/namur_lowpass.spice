* ----------------------------------------------------------------------------
* namur_lowpass.spice : filter, bias and calibration top level
* ----------------------------------------------------------------------------
* Ports named l_* face the calibration logic. The logic itself is the
* synthesised sar_cal and is not part of this netlist.
.subckt namur_lowpass in out vref clk rst_n done
+ l_clk l_rst_n l_cmp
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_half
+ l_rst l_inta l_join l_intb l_strobe l_pd l_done
+ vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xfilter   in x vbn vdd vss                                biquad
xoutput   x out vbs vdd vss                               follower

* ----------------------------------------------------------------------------
* Bias and trim
* ----------------------------------------------------------------------------
xbias     trim4 trim3 trim2 trim1 trim0 half vbn vbs vdd vss bias

* ----------------------------------------------------------------------------
* Calibration
* ----------------------------------------------------------------------------
xreplica  vref rst inta join intb pd ca cb vbn vdd vss     replica
xcompare  ca cb strobe cmp_p cmp_n vdd vss                 comparator

* ----------------------------------------------------------------------------
* Logic boundary
* ----------------------------------------------------------------------------
xbuf_clk    l_clk    clk      vdd vss sg13g2_buf_1
xbuf_rstn   l_rst_n  rst_n    vdd vss sg13g2_buf_1
xbuf_cmp    l_cmp    cmp_p    vdd vss sg13g2_buf_1
xbuf_trim4  trim4    l_trim4  vdd vss sg13g2_buf_1
xbuf_trim3  trim3    l_trim3  vdd vss sg13g2_buf_1
xbuf_trim2  trim2    l_trim2  vdd vss sg13g2_buf_1
xbuf_trim1  trim1    l_trim1  vdd vss sg13g2_buf_1
xbuf_trim0  trim0    l_trim0  vdd vss sg13g2_buf_1
xbuf_half   half     l_half   vdd vss sg13g2_buf_1
xbuf_rst    rst      l_rst    vdd vss sg13g2_buf_1
xbuf_inta   inta     l_inta   vdd vss sg13g2_buf_1
xbuf_join   join     l_join   vdd vss sg13g2_buf_1
xbuf_intb   intb     l_intb   vdd vss sg13g2_buf_1
xbuf_strobe strobe   l_strobe vdd vss sg13g2_buf_2
xbuf_pd     pd       l_pd     vdd vss sg13g2_buf_1
xbuf_done   done     l_done   vdd vss sg13g2_buf_1

* dummy load on the unused comparator output
xbuf_cmpn   cmp_dummy cmp_n   vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xcw_vbn    vbn    vss cparasitic c=40f
xcw_vbs    vbs    vss cparasitic c=15f
xcw_strobe strobe vss cparasitic c=10f

.ends namur_lowpass
