* levels_8khz_wrong_tone: deliberate test bug, the 8 kHz schedule played at 1 kHz
* The schedule checker must reject this deck against the levels_8khz schedule.

Vamp  amp  0  PWL(0m 0.3m  1.66667m 0.44034m  3.33333m 0.64633m  5m 0.948683m  6.66667m 1.39248m  8.33333m 2.04388m  10m 3m  30m 3m  31.6667m 3.66664m  33.3333m 4.4814m  35m 5.47723m  36.6667m 6.69433m  38.3333m 8.18189m  40m 10m  52m 10m  53.6667m 12.0094m  55.3333m 14.4225m  57m 17.3205m  58.6667m 20.8008m  60.3333m 24.9805m  62m 30m  74m 30m  75.6667m 36.6664m  77.3333m 44.814m  79m 54.7723m  80.6667m 66.9433m  82.3333m 81.8189m  84m 100m  96m 100m)
Bsig  sig  0  V = v(amp)*sin(2*pi*1k*time)

.control
tran 2.5u 96m 0 2.5u
.endc
.end
