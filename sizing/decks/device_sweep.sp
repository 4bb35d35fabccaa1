{device} device sweep, mos_{corner} at {temp} C
.lib cornerMOShv.lib mos_{corner}
.temp {temp}

* The default abstol of 1 pA leaves steps in ln(Id) near 10 pA that the kappa slope reads
* as a peak. Below 1e-15 the second point of the first PMOS sweep comes out wrong, so abstol
* is held at that value.
.option reltol=1e-5 abstol=1e-15

* BIAS
* Source and bulk sit on the rail (0 V for NMOS, the supply for PMOS), and the gate and
* drain sources give magnitudes measured from it.
vrail rail 0 {rail}
vgate {gate_nodes} dc 0
vdrain {drain_nodes} dc {vds_low}

* DEVICES
{devices}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vgate 0 {gate_stop} {gate_step} vdrain {low_start} {low_stop} {vds_step}
wrdata {low_file} {currents}

dc vgate 0 {gate_stop} {gate_step} vdrain {mid_start} {mid_stop} {vds_step}
wrdata {mid_file} {currents}
.endc
.end
