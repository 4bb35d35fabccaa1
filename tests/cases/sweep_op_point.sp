Operating points of one sg13_hv_nmos either side of Vds = 0.5 V, second method for the Early voltage
.lib cornerMOShv.lib mos_tt
.temp 27
.option reltol=1e-5 abstol=1e-15

vgate gate 0 {vgs}
vdrain drain 0 {vds_low}
vsense drain d1 0
x1 d1 gate 0 0 sg13_hv_nmos w={w}u l={l}u ng={ng}

.control
set num_threads=1
op
let id_low = i(vsense)
echo "id_low = $&id_low"
alter vdrain dc = {vds_high}
op
let id_high = i(vsense)
echo "id_high = $&id_high"
.endc
.end
