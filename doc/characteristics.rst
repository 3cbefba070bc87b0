.. Written by doc/characteristics.py (make datasheet) from the values.csv of the whole
   signoff run signoff/gaivo.toml; do not edit.

==============================  ==============================================  ======  ======  ======  =====  =============================
Parameter                       Conditions                                      Min     Typ     Max     Unit   Source
==============================  ==============================================  ======  ======  ======  =====  =============================
Passband gain                   high range                                      25.929  25.938  25.938  dB     extracted core
Passband gain                   low range                                       25.932  25.947  25.949  dB     extracted core
Upper -3 dB frequency           high range                                      13.667  14.236  14.324  kHz    extracted core
Upper -3 dB frequency           low range                                       511.06  535.05  544.18  Hz     extracted core
Input noise                     250 Hz to 10 kHz, high range                    6.2355  6.6382  7.3174  µVrms  extracted core, .noise
Noise efficiency factor         250 Hz to 10 kHz, high range, tt only                   2.4684                 extracted core, .noise
Supply power                    high range, reference included, tt only                 1.7237          µW     extracted core
Power-down current              en low, ff_70C_1v98 only                                1.2181          nA     extracted core
Wake-up time                    count 6, high range, 5 kHz tone                 240.21  240.61  240.69  µs     extracted core, sequencer RTL
Start-up time                   supply ramp from 0 V, count 6, high range       127.5   127.5   137.5   µs     extracted core, sequencer RTL
Gain after wake-up              1 kHz, high range                               25.908  25.918  25.918  dB     extracted core, sequencer RTL
Gain after wake-up              100 Hz, low range                               25.775  25.79   25.822  dB     extracted core, sequencer RTL
Gain with 50 Hz common mode     100 mV peak, high range                         25.899  25.911  25.912  dB     extracted core
Gain with 50 Hz common mode     100 mV peak, low range                          25.793  25.808  25.859  dB     extracted core
Phase margin, signal loop       high range                                      90.347  90.415  90.505  °      extracted core
Phase margin, common-mode loop  high range                                      57.584  60.784  63.91   °      extracted core
CMRR                            1 kHz, 20 mismatch seeds (worst, median, best)  75.15   85.517  103.72  dB     extracted core
==============================  ==============================================  ======  ======  ======  =====  =============================
