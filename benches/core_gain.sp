albvga gain at maximum gain around the drawn core
.option num_threads=1
.include cells/vga_bias.spice
.include cells/vga_vtoi.spice
.include cells/vga_ea.spice
.include cells/vga_boost.spice
.include cells/albvga.spice
.include benches/fixture.spice

.control
alter vctrl dc = 0.35
ac lin 1 100k 100k
let gain = abs((v(voutp) - v(voutn)) / (v(inp_s) - v(inn_s)))
let gain_db = 20 * log10(gain)
echo "core_gain_max_db = $&gain_db"
.endc
.end
