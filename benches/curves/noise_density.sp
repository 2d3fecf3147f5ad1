natal_ladder input-referred noise density at the searched code
.include cells/replica_osc.spice
.include benches/trim_target.spice
.include benches/include/trim_circuit.inc
.include benches/include/trim_rule.inc
.include benches/include/trim_search.inc
.options sparse

.control
* Drop the save list first, because .noise runs nothing while one is set.
delete all

* Density from 1 kHz to 1 MHz
* The spectrum is the plot before the totals that noise leaves current.
noise v(n3p,n3n) vinac dec 50 1k 1Meg 1
setplot previous
wrdata noise_density.dat inoise_spectrum onoise_spectrum

* ngspice's own total on a grid of 20 points a decade from 1 kHz, and the last frequency it reaches;
* such a grid holds no point at 250 kHz, so ngspice stops short of it, and the density's integral
* up to that frequency must agree with this total.
noise v(n3p,n3n) vinac dec 20 1k 250k 1
let noise_value = inoise_total*1e6
set noise_total = "$&noise_value"
setplot previous
let band_top = frequency[length(frequency)-1]
set band_top = "$&band_top"
echo "sweep_total_uvrms = $noise_total"
echo "sweep_top_hz = $band_top"
echo "sweep_total_uvrms = $noise_total" > noise_total.txt
echo "sweep_top_hz = $band_top" >> noise_total.txt
.endc
.end
