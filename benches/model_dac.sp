kirshunt DAC for the model: top-plate step in hold against the ideal step
* python/kirshunt/model.py writes the corner header and the cells into the run folder.
.include header.sp
.include cells.sp

* SUPPLIES AND REFERENCES
vavdd AVDD 0 {vdd}
vvcm VCM 0 0.6
vvref VREF 0 DC 0.4 AC 1

* INPUTS AT THE COMMON MODE
vinp INP 0 0.6
vinn INN 0 0.6

* HOLD
* Switches open with their gates pinned low, comparator in reset, every plus bit on VREF and
* every minus bit on AVSS. 100 MOhm to VCM gives the floating top plates their level and is
* a thousand times the array's impedance at 1 MHz.
vsample SAMPLE 0 0
vclk CLK 0 0
vset BSET 0 {vdd}
xdac INP INN TOPP TOPN SAMPLE BSET BSET BSET BSET BSET BSET BSET BSET BSET 0 0 0 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator
rgate_p xdac.xboot_p.gate 0 1k
rgate_n xdac.xboot_n.gate 0 1k
rtop_p TOPP VCM 100meg
rtop_n TOPN VCM 100meg

.control
set num_threads=1

* The plus array moves by 255 of its 256 units for a step on VREF, less its parasitics' share.
ac lin 1 1meg 1meg
let attenuation = mag(v(TOPP))*256/255
echo "dac_attenuation = $&attenuation"
.endc
.end
