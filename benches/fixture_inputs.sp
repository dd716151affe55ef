* citrel channel fixture's steady supply and inputs

* The benches include this file ahead of fixture_channel.sp, which sets code, ton and clock,
* so that the elements keep the order that they had in the fixture.
Vdd VDD 0 {vdd}

* clock, EN and trim code
* The clock rises on every whole microsecond, so BIASOK (1.1 to 1.6 us after EN)
* is taken by the edge at EN + 2 us at every corner.
.include benches/clock.sp
Ven ENS 0 pwl(0 0 {ton} 0 {ton+10n} {vdd})
Vt0 TS0 0 {vdd*(code-2*floor(code/2))}
Vt1 TS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 TS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 TS3 0 {vdd*floor(code/8)}
