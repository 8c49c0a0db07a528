* 290 K source, matched 3 dB T pad, noiseless load
Vsrc src 0 dc 0 ac 1
* Set 290 K with dtemp, because ngspice-45 adds the circuit temperature
* to a resistor's instance temp in .noise (temp=16.85 reads as 317 K).
Rs src in 50 dtemp=-10.15
R1 in mid 8.5499 dtemp=-10.15
R2 mid 0 141.9 dtemp=-10.15
R3 mid out 8.5499 dtemp=-10.15
Rload out 0 50 noisy=0
.option reltol=1e-4 method=gear
.control
set num_threads=1
noise v(out) Vsrc lin 3 50e9 70e9
setplot noise1
wrdata noise_pad.txt inoise_spectrum
.endc
.end
