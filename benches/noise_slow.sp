* noise_slow.sp : input noise of the amplifier from .noise, slow mode
.param fastsel=0 lowsel=0
.include open_loop.spice
.include ../cells/ota.spice
XOTA vdd 0 vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en ota

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vacp dec 20 1k 10meg
setplot noise1
let input_noise = inoise_spectrum
wrdata noise.txt input_noise
* each device's share at 100 kHz, from a one-point run with a summary
noise v(outp,outn) vacp lin 1 100k 100k 1
setplot noise3
set filetype=ascii
write noise_devices.raw
.endc
