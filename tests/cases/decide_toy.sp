* known-answer stand-in for the comparator alone
.param vdd=1.8
.param th0=7.3m lsb=0.4m moved=0
.include benches/lib/decide_stimulus.spice

* decides while the clock is high, sn low when the difference is above its threshold;
* moved shifts the threshold during the check at +- 5 mV only, which starts
* 88 periods after the settle
.param check_from = {settle + 88*100n - 10n}
.func threshold(word) {th0 + lsb*(word - 128) + (time > check_from ? moved : 0)}
bsn sn 0 v = v(clkc) > 0.9 && v(inp_source) - v(inn_source) > threshold(code) ? 0 : 1.8
brn rn 0 v = v(clkc) > 0.9 && v(inp_source) - v(inn_source) <= threshold(code) ? 0 : 1.8
rsn sn 0 1meg
rrn rn 0 1meg

.control
@RUN@
.endc
.end
