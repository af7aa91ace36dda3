* Degeneration piece under both model names
* The model set comes from the caller: make degeneration-models adds the kit's ngspice library
* after this line, and signoff sim puts its own includes ahead of the deck.

* One 0.35 by 110 um piece under the schematic's name and one under the name Magic extracts,
* each fed 1 uA (about 0.1 V), with 1 pF across it for noise
Ischematic 0 schematic dc 1u ac 1
Xschematic schematic 0 0 sky130_fd_pr__res_high_po w=0.35 l=110
Cschematic schematic 0 1p
Iextracted 0 extracted dc 1u ac 1
Xextracted extracted 0 0 sky130_fd_pr__res_high_po_0p35 l=110
Cextracted extracted 0 1p

.control
set num_threads=1
set numdgt=6
op
let schematic_kohm = v(schematic)/1u/1k
let extracted_kohm = v(extracted)/1u/1k
echo "schematic_kohm = $&schematic_kohm"
echo "extracted_kohm = $&extracted_kohm"

* Noise density at 1 Hz, far below the 1 pF pole
noise v(schematic) Ischematic lin 1 1 1
let density = onoise_spectrum*1e9
echo "schematic_noise_nv_per_rthz = $&density"
noise v(extracted) Iextracted lin 1 1 1
let density = onoise_spectrum*1e9
echo "extracted_noise_nv_per_rthz = $&density"
.endc
.end
