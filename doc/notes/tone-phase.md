# tone bench: at 0 degrees a 50 kHz tone drives one path only

**Failure.** The first 64-clock tone record at tt (benches/record.sp, 1 mV at 50 kHz) started the
tone at rising edge 0 with phase 0, so it was sampled at 0, 90, 180 and 270 degrees: path A, which
samples at the even edges, took only zero crossings, and the difference from the idle run at every
fourth clock (path A's +y output) stayed under 0.2 mV. The fs/4 gain reads the same either way
(27.0 dB over clocks 24 to 63: one path with full samples or both with 0.71 of them give the same
50 kHz amplitude), so the figure did not show it; but a weak or dead path A would not have shown
either, as in the second review's case 1.

**Cause.** The tone's phase at the sampling edges, set by the bench.

**Fix.** benches/tone.sp and benches/record.sp start the tone 2.5 us before edge 0, so that every
sampling edge sees it at 45 degrees plus a multiple of 90 and both paths take 0.71 of its
amplitude. The corrected record at tt reads 27.0 dB over clocks 24 to 63 too, with both paths'
samples growing alike (0.69 and 0.71 mV after the first clocks, 21.7 and 21.9 mV by clock 60).
