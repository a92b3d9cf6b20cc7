# A flat record read as a pulse

The pulse measurement took the spectrum of any pulse window and reported its peak above 1 GHz as the centre, and the phase there as the BPSK figure. On a record whose outputs stayed at 0 V within microvolts (the core bench on a drawn core whose converter passed no carrier), it printed a BPSK error of 42 deg at ss_cold and 153 deg at ff_hot, read from numerical noise, and at ss_cold the pulse bench's figures (1.33 ns rise, -6.3 dBc sidelobe, 83 deg) came from a flat antenna in the same way.

Fix: `measure/pulse.py` refuses a pulse whose difference moves less than 5 mV from its median ("no carrier"), so such a run gives no value and its row fails plainly. Tests: a 2 uV record fails, a 20 mV carrier is still measured.
