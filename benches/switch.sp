* ----------------------------------------------------------------------------
* switch.sp : band switch-over with a tone on each band
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 alb=0.01 ahb=0.01

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* sel_lb falls at 1 us and rises at 2 us with 1 ns edges. gain_hi starts high
* and falls at 0.3 us, so that the change from 20 to 14 dB settles inside the
* first band's window and adds no simulated time. The gain is read from 0.6 us.
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  pwl(0 {vddl} 1u {vddl} 1.001u 0 2u 0 2.001u {vddl})
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  pwl(0 {vddl} 0.3u {vddl} 0.301u 0)
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF tones, 20 mV differential: low band 20 MHz, high band 30 MHz
* ----------------------------------------------------------------------------
vlbp  slbp 0  sin(0 {alb} 20e6)
vlbn  slbn 0  sin(0 {-alb} 20e6)
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  sin(0 {ahb} 30e6)
vhbn  shbn 0  sin(0 {-ahb} 30e6)
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

.save v(out) v(sel_lb) v(gain_hi)
* Three runs: both tones, then each tone alone off. The differences hold each
* band's own contribution without the DC steps that follow an edge.
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u 0 0.2n
wrdata switch_both v(out) v(sel_lb) v(gain_hi)
alterparam alb = 0
reset
tran 0.2n 3u 0 0.2n
wrdata switch_no_lb v(out)
alterparam alb = 0.01
alterparam ahb = 0
reset
tran 0.2n 3u 0 0.2n
wrdata switch_no_hb v(out)
.endc
.end
