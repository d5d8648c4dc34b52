albvga input noise at maximum gain
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

.control
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0

* silence the mixer stand-in, whose noise the figure excludes
alter rsp noisy = 0
alter rsn noisy = 0

alter vctrl dc = 0.35
noise v(voutp, voutn) vinp dec 20 1k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* keep the replica and boost nodes of this operating point
setplot op1
write noise_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)

* every device's share at 200 kHz
noise v(voutp, voutn) vinp lin 1 200k 200k 1
print all > noise_devices.txt
.endc
.end
