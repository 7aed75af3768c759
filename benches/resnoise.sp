eupra resnoise: res_high_po thermal noise in .noise against 4kTR
* the match shunt's noise sets much of the noise figure, so the kit's poly resistor must be noisy in .noise
* an ideal resistor at the same temperature gives 4kT, so the corner's temperature need not be read

xr n 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.05
iin 0 n dc 1u ac 1
rref m 0 1k
iref 0 m dc 0 ac 1

.control
set num_threads=1
op
noise v(n) iin lin 2 1e6 2e6
noise v(m) iref lin 2 1e6 2e6
setplot const
let r_dc = op1.n / 1u
let s_res = noise1.onoise_spectrum[0]^2
let s_ref = noise3.onoise_spectrum[0]^2
let ratio = (s_res / r_dc) / (s_ref / 1k)
echo "r_ohm = $&r_dc"
echo "noise_ratio = $&ratio"
.endc
.end
