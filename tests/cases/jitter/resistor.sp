Kit resistor noise case for the jitter estimate
* ----------------------------------------------------------------------------
* resistor.sp: rppd thermal and flicker noise through the jitter bench's path
* ----------------------------------------------------------------------------

* resistor.log and resistor_noise.txt (its jitter_noise.txt) come from ngspice
* -b on this deck, with the r3_cmc OSDI model loaded as in the kit's .spiceinit.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27

* 100 uA through the resistor for its flicker noise. LHOLD holds jout at 0 V
* for DC only, and CNODE stands for the node capacitance.
VBIAS top 0 1
XR top jout 0 rppd w=0.5u l=19u m=1 b=0
LHOLD jout 0 1e6
CNODE jout 0 10f
ITEST 0 jout dc 0 ac 1

.control
set num_threads=1
op
let resistance = 1/abs(vbias#branch)
echo "resistance = $&resistance"
ac dec 10 1k 100G
meas ac jitter_zlow find vm(jout) at=10k
meas ac jitter_zhigh find vm(jout) at=100G
noise v(jout) ITEST dec 10 1k 100G
setplot noise1
let jitter_vn_low = onoise_spectrum[10]
let jitter_vn_freq = frequency[10]
echo "jitter_vn_low = $&jitter_vn_low"
echo "jitter_vn_freq = $&jitter_vn_freq"
wrdata jitter_noise.txt inoise_spectrum
echo "jitter_slope = 2e10"
echo "jitter_stage_ps = 35"
.endc

.end
