# A 1 ps print step made the macro 20 times slower

ngspice takes the smaller of the print step and (stop - start)/50 as its largest internal step. The first macro deck used `tran 1p 290n`, and the run took 8 s per simulated nanosecond even while nothing switched. Every bench now gives a print step of 5 to 10 ps and an explicit largest step of 10 to 20 ps, which the ring's 4.5 GHz carrier still resolves (its edges set the step through the truncation-error control); the macro at tt runs in about 3 minutes.
