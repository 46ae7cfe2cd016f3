# Sokvar

Sokvar is a curvature-corrected 1.2 V bandgap reference macro for SKY130. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog down between bursts, so it wakes from power-down in microseconds, and a production tester reads its internal nodes through an analog test mux at one pad.

## Commands

Two commands do all of the set-up and checking on a fresh machine.

```
make sim      # start-up of the whole macro at typical: VREF, supply current, core current
.ci/run       # installs what it needs, then make test: signoff run on every configuration
```

The project needs `signoff`, its sign-off command. Only its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which `make test` prints.
