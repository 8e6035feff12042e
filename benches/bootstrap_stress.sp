kirshunt bootstrapped sampling switches: largest device voltages over a conversion at the top of the input range
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/logic.sp

.param vdd=1.2 vrail=3.3
.options reltol=1e-4 method=gear

* SUPPLIES AND REFERENCE
* Every node starts at 0 V (uic) and the first conversion charges the bootstrap capacitors,
* so the second conversion is the one measured.
vavdd AVDD 0 PWL(0 0 5n {vdd})
vref_src VREF_SRC 0 0.4
rref VREF_SRC VREF 50

* CLOCK AND RESET
vclk CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk CLK_SRC CLK 50
vrst RST_N 0 PWL(0 0 9n 0 9.1n {vdd})

* INPUT
* 0.82 V on the plus side lies past the top of the range (0.8 V), where the bootstrapped gate
* rides highest, and 0.38 V on the minus side past the bottom.
vinp SRC_P 0 0.82
vinn SRC_N 0 0.38
rsp SRC_P INP 1k
rsn SRC_N INN 1k

* BACK END
xclock CLKI CLK AVDD 0 sg13g2_buf_4
xclock_gate GATED_CLK CLKI COMP_ENABLE AVDD 0 sg13g2_lgcp_1
xclock_drive COMP_CLK GATED_CLK AVDD 0 sg13g2_buf_4
xdac INP INN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF AVDD 0 dac
xcomparator TOPP TOPN COMP_CLK COMP AVDD 0 comparator
xlogic CLKI RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD 0 logic

.save v(avdd) v(inp) v(inn) v(topp) v(topn) v(xdac.sampled) v(xdac.sampleb)
.save v(xdac.xboot_p.ctop) v(xdac.xboot_p.cbot) v(xdac.xboot_p.gate) v(xdac.xboot_p.z) v(xdac.xboot_p.offmid)
.save v(xdac.xboot_n.ctop) v(xdac.xboot_n.cbot) v(xdac.xboot_n.gate) v(xdac.xboot_n.z) v(xdac.xboot_n.offmid)

.control
set num_threads=1
tran 20p 420n uic

* SECOND CONVERSION
* From the track that starts at 218.75 ns to the next one, with both sampling edges inside.
linearize
define larger(a, b) ((a) + (b) + abs((a) - (b)))/2
let window = (time ge 216e-9) * (time le 419e-9)
let gate_worst = 0
let drain_worst = 0
let bulk_worst = 0
let forward_worst = 0

foreach side p n
  let vin = v(in$side)
  let top = v(top$side)
  let ctop = v(xdac.xboot_{$side}.ctop)
  let cbot = v(xdac.xboot_{$side}.cbot)
  let gate = v(xdac.xboot_{$side}.gate)
  let z = v(xdac.xboot_{$side}.z)
  let offmid = v(xdac.xboot_{$side}.offmid)
  let sampled = v(xdac.sampled)
  let sampleb = v(xdac.sampleb)
  let supply = v(avdd)

  * GATE OXIDE, GATE TO SOURCE AND DRAIN
  * Device by device as in the bootstrap subcircuit: chg_n, chg_p, on, z_p, z_n, in, off_t, off, sw.
  let stress = vector(9)
  let stress[0] = vecmax(window*larger(abs(sampleb - cbot), abs(sampleb)))
  let stress[1] = vecmax(window*larger(abs(gate - ctop), abs(gate - supply)))
  let stress[2] = vecmax(window*larger(abs(z - ctop), abs(z - gate)))
  let stress[3] = vecmax(window*larger(abs(gate - ctop), abs(gate - z)))
  let stress[4] = vecmax(window*larger(abs(sampled - z), abs(sampled - cbot)))
  let stress[5] = vecmax(window*larger(abs(gate - cbot), abs(gate - vin)))
  let stress[6] = vecmax(window*larger(abs(supply - gate), abs(supply - offmid)))
  let stress[7] = vecmax(window*larger(abs(sampleb - offmid), abs(sampleb)))
  let stress[8] = vecmax(window*larger(abs(gate - vin), abs(gate - top)))
  let gate_worst = larger(gate_worst, vecmax(stress))

  * DRAIN TO SOURCE
  let across = vector(9)
  let across[0] = vecmax(window*abs(cbot))
  let across[1] = vecmax(window*abs(ctop - supply))
  let across[2] = vecmax(window*abs(ctop - gate))
  let across[3] = vecmax(window*abs(ctop - z))
  let across[4] = vecmax(window*abs(z - cbot))
  let across[5] = vecmax(window*abs(cbot - vin))
  let across[6] = vecmax(window*abs(gate - offmid))
  let across[7] = vecmax(window*abs(offmid))
  let across[8] = vecmax(window*abs(vin - top))
  let drain_worst = larger(drain_worst, vecmax(across))

  * GATE TO BULK
  * The PMOS wells sit on CTOP and the NMOS bulk on AVSS. While a channel is inverted this lies
  * across the depletion layer, not the oxide, so it is printed and not held to the oxide limit.
  let bulk = vector(9)
  let bulk[0] = vecmax(window*abs(sampleb))
  let bulk[1] = vecmax(window*abs(gate - ctop))
  let bulk[2] = vecmax(window*abs(z - ctop))
  let bulk[3] = vecmax(window*abs(gate - ctop))
  let bulk[4] = vecmax(window*abs(sampled))
  let bulk[5] = vecmax(window*abs(gate))
  let bulk[6] = vecmax(window*abs(supply))
  let bulk[7] = vecmax(window*abs(sampleb))
  let bulk[8] = vecmax(window*abs(gate))
  let bulk_worst = larger(bulk_worst, vecmax(bulk))

  * FORWARD JUNCTIONS
  * n+ nodes over the grounded substrate, and p+ nodes over the CTOP well.
  let forward = vector(7)
  let forward[0] = vecmax(-window*cbot)
  let forward[1] = vecmax(-window*z)
  let forward[2] = vecmax(-window*offmid)
  let forward[3] = vecmax(-window*gate)
  let forward[4] = vecmax(window*(supply - ctop))
  let forward[5] = vecmax(window*(gate - ctop))
  let forward[6] = vecmax(window*(z - ctop))
  let forward_worst = larger(forward_worst, vecmax(forward))
  echo side $side: oxide $&stress
  echo side $side: drain to source $&across
end

echo oxide_max_v = $&gate_worst
echo drain_source_max_v = $&drain_worst
echo gate_bulk_max_v = $&bulk_worst
echo junction_forward_max_v = $&forward_worst
.endc

.end
