.. Written by doc/characteristics.py (make datasheet) from the values.csv of the whole
   signoff run signoff/gaivo.toml; do not edit.

==============================  ==============================================  ======  ======  ======  =====  =============================
Parameter                       Conditions                                      Min     Typ     Max     Unit   Source
==============================  ==============================================  ======  ======  ======  =====  =============================
Passband gain                   high range                                      25.928  25.939  25.939  dB     extracted core
Passband gain                   low range                                       25.934  25.95   25.953  dB     extracted core
Upper -3 dB frequency           high range                                      13.838  14.349  14.359  kHz    extracted core
Upper -3 dB frequency           low range                                       501.27  519.54  521.82  Hz     extracted core
Input noise                     250 Hz to 10 kHz, high range                    5.9184  6.3245  7.0043  µVrms  extracted core, .noise
Noise efficiency factor         250 Hz to 10 kHz, high range, tt only                   2.3518                 extracted core, .noise
Supply power                    high range, reference included, tt only                 1.7304          µW     extracted core
Power-down current              en low, ff_70C_1v98 only                                1.2167          nA     extracted core
Wake-up time                    count 6, high range, 5 kHz tone                 240.33  240.69  240.71  µs     extracted core, sequencer RTL
Start-up time                   supply ramp from 0 V, count 6, high range       127.5   127.5   137.5   µs     extracted core, sequencer RTL
Gain after wake-up              1 kHz, high range                               25.907  25.919  25.919  dB     extracted core, sequencer RTL
Gain after wake-up              100 Hz, low range                               25.77   25.783  25.81   dB     extracted core, sequencer RTL
Gain with 50 Hz common mode     100 mV peak, high range                         25.9    25.914  25.915  dB     extracted core
Gain with 50 Hz common mode     100 mV peak, low range                          25.792  25.804  25.849  dB     extracted core
Phase margin, signal loop       high range                                      90.348  90.413  90.516  °      extracted core
Phase margin, common-mode loop  high range                                      58.407  61.602  64.7    °      extracted core
CMRR                            1 kHz, 20 mismatch seeds (worst, median, best)  71.106  78.691  95.635  dB     extracted core
==============================  ==============================================  ======  ======  ======  =====  =============================
