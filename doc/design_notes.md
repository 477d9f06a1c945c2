# AGC channel design notes

Each entry is a design failure met while the first cut was built, with its cause
and its fix. Figures are from the schematic, in block benches run with ngspice at
the corner named.

## 1. Variable-gain amplifier and bias

| failure | cause | fix |
|---|---|---|
| Bias outputs IBED and IBGC came out 1.74:1 instead of 2:1 | Scaling PMOS widths moved the devices into other width bins of the models | Every output is a whole number of W=2 L=8 unit devices, multiplied with m |
| No headroom for degenerated PMOS mirrors at 1.62 V | pfet_01v8 needs about 1.1 V of VSG at 0.45 uA | pfet_01v8_lvt, each in its own n-well tied to its source |
| VGA input offset sigma 0.77 mV (tt, 20 seeds) | Mismatch of the small lvt PMOS mirrors (W=16 L=8) dominated | Mirrors grown to W=24 L=12, giving 0.54 mV at maximum gain |
| Start-up bench showed 119 us instead of 25 us | Trapezoidal ringing of about 4 % in the sensed branch currents | The start-up deck integrates with Gear |
| THD bench ran at gain 2.77 instead of 2.5 | Gain is not exactly proportional to the tail current | The block bench trims its control current once from an AC run |

## 2. Envelope detector

| failure | cause | fix |
|---|---|---|
| Transconductor tail at 23 mV VDS at slow_cold | Input stack too tall for VMID = 0.81 V | Input pair and degeneration widened to W/L = 10 |
| Rectifier gate at the rail, NMOS side starved at slow_cold | Regular-Vt rectifier devices and PMOS diode | lvt rectifier devices, level shift and diodes |
| About 0.8 nA of systematic current into the rectifier node, worth several mV of offset | Mirror drains of the transconductor at different voltages | Servo reference moved from VMID to the mirror diode voltage |
| iED grows as V^0.94 instead of V | Hold lag and follower offset, both growing with level | Partly fixed; L = 8 comparators made it worse and were reverted. Still open, and the 4:1 ratio stays within its limit |
| Compression of iED at 331 mVpk | A 1/3.5 attenuator leaves the pair at 0.5 to 0.65 of its linear range, where tanh loses 8 to 12 % | Attenuator of about 1/12 with a larger transconductor tail |
| Ripple of iED rose to 1.13 % once the attack filter capacitor was removed | Between crests the comparator output collapsed, and its 0.4 V swing coupled about 1.7 mV onto each hold through gate capacitance | An lvt follower clamps the comparator output to the hold voltage |
| Release time constant 120 ms at tt | Release current 11 pA instead of 6.4 pA | Series stack of the divider lengthened from 5 to 8 units |
| iED collapsed above 100 mVpk at slow_cold | Follower pair, comparator output and rectifier PMOS gate ran out of headroom | lvt follower pair, W/L = 8 log and readout stages, PMOS rectifier bodies tied to source |

## 3. Gain computer and maximum gain

| failure | cause | fix |
|---|---|---|
| Wilson loop of max_gain oscillated at 45 nA | No dominant pole at the high-impedance sense node | 0.51 pF MIM on that node and smaller gate area on the diode node |
| n = 1 exponent 1.08 and iGain at iREF 30 % high | Devices in moderate inversion, and DIBL on unequal drain voltages in each pair | W/L of 20 to 40 (under about 2 nA per square) and cascoded pairs |
| Translinear cells collapsed above about 50 nA of iED | Body effect of the cascodes took the input devices out of saturation | Cascode bodies tied to source, regular-Vt follower for more level shift |
| Floor loop and cell loops oscillated | Several pF of gate capacitance on the iED node and on the cell source nodes | Floor compares at 1/10 current with 0.29 pF, 1.46 pF on each cell loop node |
| iGain clipped at about 57 nA at 2:1, slow_cold | The mode switch lacked drive with 1 V across it | Switches widened to W = 20 um |
| 2.5 nA iGain floor at fast_hot | An lvt output switch held off leaked | Regular-Vt switches |
| 12 uA of supply current | NMOS pass devices with bodies on a switch node forward-biased that junction when max_gain clipped | Those devices were removed |
| max_gain passed 1.057 of iGain at fast_hot | DIBL in the iMAX sink mirror | Cascoded iMAX mirror |
| False ringing in a block bench's current | Trapezoidal integration | The block bench integrates with Gear |

## 4. Closed channel

| failure | cause | fix |
|---|---|---|
| After a 1 to 10 mVpk step the output fell to 4 mVpk against a final 56 mVpk and crept back by release (step bench, tt). THD at 30 mVpk at slow_cold never settled after its ramp | Each peak hold captured the first crest after the step at once, while the gain was still the old one. The cube law turns an iED excess of x dB into an output deficit of 3x dB, and only the release can undo it | The hold charges from a 1.6 nA source, so it rises at about 110 mV/ms and only while a crest is above it. The gain falls as the hold rises, so the crests meet the hold and charging stops there. Attack is now 1.2 ms at every corner with a dip under 0.7 dB |
| A faster attack (2.2 nA per hold) left a 1.3 dB dip | Each crest adds a step of about 36 mV, and only one hold moves at a time while the gain follows their average | 1.6 nA per hold |
| A slower attack (0.8 nA per hold) took 4 ms after 1 to 10 mVpk at slow_cold | The hold must climb through the knee before the gain moves | 1.6 nA per hold |
