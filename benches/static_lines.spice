* STATIC LINES
* With no controller in the bench, str = 0, 1 or 2 is the loaded setting, slow, typical or fast.
* The default of -1 takes the setting that the strength sense reads on each locked corner's silicon
* (slow at 0 C, fast at 70 C, typical between), so a crossing run must pass str. code is the loaded
* width code. Until wake, the time of pgood, the lines hold the reset state: drivers slow, width
* code 3, the core's start switches on and its wells off the rail. The start switches and every
* segment stay on in the slow setting. wake = 0 loads the lines at once.
.param str=-1
.param wake=0
bloaded_slow loaded_slow 0 v = ({str} == 0 || ({str} < 0 && temper < 10)) ? 1 : 0
bloaded_fast loaded_fast 0 v = ({str} == 2 || ({str} < 0 && temper > 50)) ? 1 : 0
bslow slow_src 0 v = {vdd} * (time < {wake} ? 1 : v(loaded_slow))
bfast fast_src 0 v = {vdd} * (time < {wake} ? 0 : v(loaded_fast))
btyp typ_src 0 v = {vdd} - v(slow_src) - v(fast_src)
bslow_n slow_n_src 0 v = {vdd} - v(slow_src)
bfast_n fast_n_src 0 v = {vdd} - v(fast_src)
rslow slow_src str_slow 1k
rslow_n slow_n_src str_slow_n 1k
rtyp typ_src str_typ 1k
rfast fast_src str_fast 1k
rfast_n fast_n_src str_fast_n 1k
rcore_fast fast_src core_fast 1k
bstart start_src 0 v = {vdd} * (time < {wake} ? 1 : v(loaded_slow))
ben1 en1_src 0 v = {vdd} * (time < {wake} || v(loaded_slow) > 0.5 ? 1 : floor({code} / 2))
ben0 en0_src 0 v = {vdd} * (time < {wake} || v(loaded_slow) > 0.5 ? 1 : {code} - 2 * floor({code} / 2))
rstart start_src core_start 1k
ren1 en1_src seg_en1 1k
ren0 en0_src seg_en0 1k

* ESTIMATED WIRE LOADS
cw_slow str_slow 0 15f
cw_slow_n str_slow_n 0 15f
cw_typ str_typ 0 15f
cw_fast str_fast 0 15f
cw_fast_n str_fast_n 0 15f
cw_core_fast core_fast 0 15f
cw_start core_start 0 15f
cw_en1 seg_en1 0 15f
cw_en0 seg_en0 0 15f
