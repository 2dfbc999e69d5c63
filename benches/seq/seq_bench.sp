* ----------------------------------------------------------------------------
* seq_bench.sp : fanif_seq against the fanif model and a bench ADC
* ----------------------------------------------------------------------------
* fanif_meas.seq_bench fills in the fields between at signs and runs one copy
* a part.
.include @MODEL_CARD@
.param vdd=@VDD@ vddl=@VDDL@ lsb={4/1024}

* ----------------------------------------------------------------------------
* Supplies, bias and IF inputs at rest
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
rlbp   lbp     0  100
rlbn   lbn     0  100
clbp   lbp     inlb_p  0.5n
clbn   lbn     inlb_n  0.5n
rhbp   hbp     0  100
rhbn   hbn     0  100
chbp   hbp     inhb_p  0.5n
chbn   hbn     inhb_n  0.5n

ndut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out @MODEL@
rload out 0 1k
cload out 0 3p

* ----------------------------------------------------------------------------
* Tester clock, dither, reset, start and tone
* ----------------------------------------------------------------------------
* The dither source puts a breakpoint at every multiple of 12.5 ns and holds
* its old value there. The clock is high only within 30 ps of those
* multiples, so the sampling edge always falls on a breakpoint and each
* sample takes one dither value. A pulse clock is avoided because the time
* steps after its corners cost several times the run time.
vdither dither  0  dc 0 trrandom(2 12.5n 0 {lsb} 0)
bclock  clk_a   0  v = cos(2*pi*80e6*time) > 0.9999 ? 1 : 0

* The seed option makes trrandom repeat from run to run, where set rndseed
* does not.
.options seed=@SEED@

vrst    rst_a   0  pwl(0 0 100n 0 100.02n 1)
vstart  start_a 0  pwl(0 0 200n 0 200.02n 1 250n 1 250.02n 0)

* The tone shares the clock's time base, so it sits at exactly a quarter of
* the sample rate.
btone  tin_s   0  v = 0.25*sin(2*pi*20e6*time)*v(stim)
rtin   tin_s   test_in  50

* ----------------------------------------------------------------------------
* Bench ADC, 0.5 V to 4.5 V in 1024 codes
* ----------------------------------------------------------------------------
bcode  code    0  v = max(0, min(1023, floor((v(out) + v(dither) - 0.5)/lsb)))
bbit9  bit9    0  v = floor(v(code)/512) - 2*floor(v(code)/1024)
bbit8  bit8    0  v = floor(v(code)/256) - 2*floor(v(code)/512)
bbit7  bit7    0  v = floor(v(code)/128) - 2*floor(v(code)/256)
bbit6  bit6    0  v = floor(v(code)/64) - 2*floor(v(code)/128)
bbit5  bit5    0  v = floor(v(code)/32) - 2*floor(v(code)/64)
bbit4  bit4    0  v = floor(v(code)/16) - 2*floor(v(code)/32)
bbit3  bit3    0  v = floor(v(code)/8) - 2*floor(v(code)/16)
bbit2  bit2    0  v = floor(v(code)/4) - 2*floor(v(code)/8)
bbit1  bit1    0  v = floor(v(code)/2) - 2*floor(v(code)/4)
bbit0  bit0    0  v = floor(v(code)) - 2*floor(v(code)/2)

* Code and clock bridges have equal delays, so the sequencer takes the clock
* edge together with the code of the same time point.
abits  [bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+      [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_logic
aclock [clk_a rst_a start_a] [clk rst_n start] to_logic
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Both lists run from the highest bit of the wrapper's vectors down. The
* 1 ns output delay clears the first time step.
aseq   [clk rst_n start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+      [d_sel d_test d_gain d_stim d_busy d_done d_pass
+       d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+       d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] sequencer
.model sequencer d_cosim simulation="@LIBRARY@" delay=1n

actrl  [d_sel d_test d_gain] [sel_s test_s gh_s] to_vddl
astim  [d_stim] [stim] to_unit
.model to_vddl dac_bridge out_low=0 out_high=@VDDL@ out_undef=0 t_rise=1n t_fall=1n
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
@SEL_WIRING@
rtest  test_s  test_en  50
rgh    gh_s    gain_hi  50

.save v(out)

.control
esave d_sel d_test d_gain d_stim d_busy d_done d_pass d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
tran @STEP@ @STOP@ 0 @STEP@
meas tran out_dc avg v(out) from=@SETTLED@ to=@STOP@
echo "out_dc = $&out_dc"
eprvcd d_sel d_test d_gain d_stim d_busy d_done d_pass d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 > outputs.vcd
.endc
.end
