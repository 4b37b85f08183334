* STRENGTH LINES
* With no controller in the bench, str = 0, 1 or 2 holds the slow, typical or fast setting. The
* default of -1 takes the setting that the strength sense reads on each locked corner's silicon
* (slow at 0 C, fast at 70 C, typical between), so a crossing run must pass str.
.param str=-1
bslow slow_src 0 v = {vdd} * (({str} == 0 || ({str} < 0 && temper < 10)) ? 1 : 0)
bfast fast_src 0 v = {vdd} * (({str} == 2 || ({str} < 0 && temper > 50)) ? 1 : 0)
btyp typ_src 0 v = {vdd} - v(slow_src) - v(fast_src)
bslow_n slow_n_src 0 v = {vdd} - v(slow_src)
bfast_n fast_n_src 0 v = {vdd} - v(fast_src)
rslow slow_src str_slow 1k
rslow_n slow_n_src str_slow_n 1k
rtyp typ_src str_typ 1k
rfast fast_src str_fast 1k
rfast_n fast_n_src str_fast_n 1k

* ESTIMATED WIRE LOADS
cw_slow str_slow 0 15f
cw_slow_n str_slow_n 0 15f
cw_typ str_typ 0 15f
cw_fast str_fast 0 15f
cw_fast_n str_fast_n 0 15f
