raw file reader check: a 3 ns gated cosine at 4492.8 MHz, ON crossing half swing at 1 ns
von on 0 pulse(0 1.8 0.95n 100p 100p 2.9n 20n)
bp outp 0 v = 0.9 + 0.15 * cos(2 * pi * 4.4928g * (time - 1n)) * u(time - 1n) * u(4n - time)
bn outn 0 v = 0.9 - 0.15 * cos(2 * pi * 4.4928g * (time - 1n)) * u(time - 1n) * u(4n - time)
rload outp outn 100
ron on 0 10k
.control
set num_threads=1
tran 1p 8n 0 2p
write binary.raw v(outp) v(outn) v(on)
set filetype=ascii
write ascii.raw v(outp) v(outn) v(on)
.endc
.end
