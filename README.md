# henna-loop CT delta-sigma monitor ADC

A SKY130 hard macro holding a second-order continuous-time delta-sigma ADC for the
power monitor of an optical-link transceiver (60 dB SNDR over 125 kHz, 4 MS/s from a
64 MHz clock, 1.62 to 1.98 V, -20 to 85 C, power-down pin). Work in progress.

`signoff` is a required tool. Only SIGNOFF PASS is signed off.

    make convert     # 22-sample conversion at tt, prints the codes and their mean
    make check       # build, tests and sign-off, as CI runs it
