albvga input noise at maximum gain
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
* silence the mixer stand-in, whose noise the figure excludes
alter rsp noisy = 0
alter rsn noisy = 0

alter vctrl dc = 0.35
noise v(voutp, voutn) vinp dec 20 1k 10meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* every device's share at 200 kHz
noise v(voutp, voutn) vinp lin 1 200k 200k 1
print all > noise_devices.txt
.endc
.end
