* levels_short_hold: deliberate test bug, the 30 mVpk hold of the levels deck ends 5 ms early
* The schedule checker must reject this deck against the levels schedule.

Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.44034m  3.33333m 0.64633m  5m 0.948683m  6.66667m 1.39248m  8.33333m 2.04388m  10m 3m  35m 3m  36.6667m 3.66664m  38.3333m 4.4814m  40m 5.47723m  41.6667m 6.69433m  43.3333m 8.18189m  45m 10m  60m 10m  61.6667m 12.0094m  63.3333m 14.4225m  65m 17.3205m  66.6667m 20.8008m  68.3333m 24.9805m  70m 30m  80m 30m  81.6667m 36.6664m  83.3333m 44.814m  85m 54.7723m  86.6667m 66.9433m  88.3333m 81.8189m  90m 100m  110m 100m)
Bsig  sig  0  V = v(amp)*sin(2*pi*1k*time)

.control
tran 10u 110m 0 10u
.endc
.end
