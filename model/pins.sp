lowba input pins with the outputs held, driven one source at a time
.include vo1q.inc

.control
set wr_singlescale
set wr_vecnames
save i(vinp) i(vinn) v(vdd)

* inp alone
alter @vinp[acmag] = 1
ac dec 1 1k 100k
wrdata pins_inp.txt i(vinp) i(vinn)

* inn alone
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac dec 1 1k 100k
wrdata pins_inn.txt i(vinp) i(vinn)

* supply alone, through the fixture's 1 ohm
alter @vinn[acmag] = 0
alter @vsup[acmag] = 1
ac dec 1 1k 100k
wrdata pins_vdd.txt i(vinp) i(vinn) v(vdd)
.endc
.end
