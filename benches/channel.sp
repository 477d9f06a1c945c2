* ==============================================================================
* channel.sp           fixture and cells of the channel benches
* ==============================================================================

.include benches/fixture.sp
.include circuits/vga_core.sp
.include circuits/vga.sp
.include circuits/envelope_detector.sp
.include circuits/gain_computer.sp
.include circuits/max_gain.sp
.include circuits/bias.sp
.include circuits/agc_channel.sp
