* Degeneration piece under both kit models
.lib PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* One 0.35 by 110 um piece each, fed 1 uA (about 0.1 V), with 1 pF across it for noise
Igeneric 0 generic dc 1u ac 1
Xgeneric generic 0 0 sky130_fd_pr__res_high_po w=0.35 l=110
Cgeneric generic 0 1p
Ifitted 0 fitted dc 1u ac 1
Xfitted fitted 0 0 sky130_fd_pr__res_high_po_0p35 l=110
Cfitted fitted 0 1p

.control
set num_threads=1
set numdgt=6
op
let generic_kohm = v(generic)/1u/1k
let fitted_kohm = v(fitted)/1u/1k
echo "generic_kohm = $&generic_kohm"
echo "fitted_kohm = $&fitted_kohm"
* Noise density at 1 Hz, far below the 1 pF pole
noise v(generic) Igeneric lin 1 1 1
let density = onoise_spectrum*1e9
echo "generic_noise_nv_per_rthz = $&density"
noise v(fitted) Ifitted lin 1 1 1
let density = onoise_spectrum*1e9
echo "fitted_noise_nv_per_rthz = $&density"
.endc
.end
