kirshunt whole macro from one operating point, as the search benches run it
* python/kirshunt/macro.py writes the included files into the run folder: the corner header, the
* cells, the top level with its logic, and run.sp with the inputs, trim pins and run length.
.include header.sp
.include cells.sp
.include top.sp
.include run.sp

* RAIL, SHUNT AND LOAD
* The rail steps from vrail to rail_after at rail_step_ns; the default step lies past every run.
vrail shp 0 pwl(0 {vrail} {rail_step_ns*1n} {vrail} {(rail_step_ns + rail_ramp_ns)*1n} {rail_after})
rshunt shp shn 0.1
ipa shn 0 dc {ishunt} sin({ishunt} {sine_amplitude} {sine_frequency} 0 0 0)
rrailpin shp vrailpin 1

* SUPPLIES AND REFERENCES
vavdd avdd_src 0 dc {vdd} sin({vdd} {ripple_amplitude} 1meg 0 0 0)
ravdd avdd_src avdd 0.5
vvref vref_src 0 0.4
rvref vref_src vref 50
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100
ibias avdd ibias 10u

* CLOCK AND RESET
* The clock starts low, because the clock gate's latch has no operating point while the clock is
* high, and rests through the first cycle while the switches open and the bootstrap capacitors
* recharge. Reset lifts in the first clock-high phase, so the first falling edge starts the first
* track.
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 15.5n 0 15.6n {vdd})

* TRIM PINS
vtofs7 tofs7 0 {ofs7*vdd}
vtofs6 tofs6 0 {ofs6*vdd}
vtofs5 tofs5 0 {ofs5*vdd}
vtofs4 tofs4 0 {ofs4*vdd}
vtofs3 tofs3 0 {ofs3*vdd}
vtofs2 tofs2 0 {ofs2*vdd}
vtofs1 tofs1 0 {ofs1*vdd}
vtofs0 tofs0 0 {ofs0*vdd}
vtgain4 tgain4 0 {gain4*vdd}
vtgain3 tgain3 0 {gain3*vdd}
vtgain2 tgain2 0 {gain2*vdd}
vtgain1 tgain1 0 {gain1*vdd}
vtgain0 tgain0 0 {gain0*vdd}

xdut shp shn vrailpin avdd 0 ibias vref vcm clk rst_n
+ tofs7 tofs6 tofs5 tofs4 tofs3 tofs2 tofs1 tofs0 tgain4 tgain3 tgain2 tgain1 tgain0
+ sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 valid kirshunt

* OPERATING POINT
* The run starts from the state that continuous conversion leaves before a track: top plates on
* the last sample, bootstrap capacitors charged, bottom plates in the sampling pattern,
* comparator at rest. For the operating point the delayed sampling control is pinned to
* tracking and the switch gates and bootstrap capacitor tops are pinned on, so the plates sit
* on the amplifier outputs and no bootstrap device loads them. At t = 0 the pins let go; reset
* holds the switches open, so they open about 3 ns later as after a sampling edge, and the
* bootstrap capacitors recharge through a full cycle of hold before reset lifts. (With only the
* gates pinned and 3 ns of hold, the hold-side bottom-plate device loaded each output at the
* operating point and the capacitors started the first track part-charged; the first conversion
* then held 0.44 mV more than continuous conversion at 850 mA, tt, and 0.89 mV at ff_hot.)
* Every node gets a 1 TOhm shunt for the nodes that float until the switches settle.
.option rshunt=1e12
.ic v(xdut.xdac.slow)={vdd}
* The gates and capacitor tops start where a track leaves them, 0.9 AVDD over each amplifier
* output, which sits about 0.371 V/A of shunt current off 0.6 V. Pinned at 0.6 V + AVDD on both
* sides, the capacitor on the higher output went into the hold a fifth of a volt short, did not
* recharge in the first hold at ss_cold, and the switch stayed open through the first track.
.param boot_p={0.6 + 0.9*vdd + 0.371*(ishunt - 0.5)} boot_n={0.6 + 0.9*vdd - 0.371*(ishunt - 0.5)}
.ic v(xdut.xdac.xboot_p.gate)={boot_p} v(xdut.xdac.xboot_p.ctop)={boot_p}
.ic v(xdut.xdac.xboot_n.gate)={boot_n} v(xdut.xdac.xboot_n.ctop)={boot_n}
* The comparator's output latch is bistable while the comparator rests, and a symmetric start
* (gmin stepping) leaves it balanced; resolving that in the transient stopped runs on a too small
* timestep. It starts holding a low decision.
.nodeset v(xdut.xcomparator.hold)=0 v(xdut.xcomparator.holdb)={vdd}

.save v(valid) v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0)
.save v(xdut.dp8) v(xdut.dn8) v(xdut.topp) v(xdut.topn) v(xdut.dp6) v(xdut.dn6) v(xdut.comp)
.save v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
.save v(xdut.dn5) v(xdut.dn4) v(xdut.dn3) v(xdut.dn2) v(xdut.dn1) v(xdut.dn0)

.control
set num_threads=1
if xtrtol_set > 0
  set xtrtol = $&xtrtol_set
end
* The transient stops at its first time point and resumes. Without that stop more runs stopped on
* a too small timestep in the first 20 ns (Design failures).
stop when time > 0
tran 1n $&stop_s 0 $&max_step_s
delete all
resume
wrdata codes.txt v(valid) v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0) v(xdut.dp8) v(xdut.dn8) v(xdut.topp) v(xdut.topn) v(xdut.dp6) v(xdut.dn6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0) v(xdut.dn5) v(xdut.dn4) v(xdut.dn3) v(xdut.dn2) v(xdut.dn1) v(xdut.dn0) v(xdut.comp)
rusage traniter tranpoints
.endc
.end
