comparator_noise -- comparator input noise at its trip point
* ---------------------------------------------------------------------------
* comparator_noise.sp -- comparator input noise at its trip point
* ---------------------------------------------------------------------------

.include {{circuit}}

.options temp={{temp}}
.temp {{temp}}
.param vdd={{vdd}}

* Supply and bias
VVDD   vdd 0 {vdd}
IBIAS  vdd ibias 50n
XMBIAS ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VEN    en 0 {vdd}

* Inputs
VREF   vref_source 0 0.34
RVREF  vref_source vref 10k
VIN    inp 0 dc 0.34 ac 1
XCMP   inp vref out en ibias vdd 0 comparator
COUT   out 0 5f

.control
set num_threads=1
let half = {{vdd}} / 2

* trip point
dc vin 0.30 0.38 20u
let v_trip = -1
meas dc v_trip when v(out)=half cross=1
if v_trip < 0
  echo "error: comparator output never crosses half the supply"
  quit 1
end
let trip_mv = (v_trip - 0.34) * 1e3
echo "trip_mv = $&trip_mv"
alter vin dc = v_trip

* output noise over the comparator's own band, referred to its input
noise v(out) vin dec 20 1 10g
* The totals are integrated rms values, and the spectra are per root hertz.
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let input_uv = onoise_total / noise1.gain * 1e6
let gain_db = 20 * log10(noise1.gain)
echo "gain_db = $&gain_db"
echo "input_uv = $&input_uv"
quit 0
.endc
.end
