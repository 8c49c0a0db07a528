* 290 K source into a noiseless load
Vsrc src 0 dc 0 ac 1
* Set 290 K with dtemp, because ngspice-45 adds the circuit temperature
* to a resistor's instance temp in .noise (temp=16.85 reads as 317 K).
Rs src out 50 dtemp=-10.15
Rload out 0 50 noisy=0
.option reltol=1e-4 method=gear
.control
set num_threads=1
noise v(out) Vsrc lin 3 50e9 70e9
setplot noise1
wrdata noise_thru.txt inoise_spectrum
.endc
.end
