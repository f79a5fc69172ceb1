* noise_slow.sp : input noise of the amplifier from .noise, slow mode
.param fastsel=0
.include open_loop.spice

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vacp dec 20 1k 10meg
setplot noise1
let input_noise = inoise_spectrum
wrdata noise.txt input_noise
.endc
