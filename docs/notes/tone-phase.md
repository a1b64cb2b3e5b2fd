# tone bench: at 0 degrees a 50 kHz tone gives one path nothing

**Failure.** A 64-clock tone record at tt (benches/record.sp, 1 mV at 50 kHz, README "Recorded
runs") read 27.0 dB over clocks 24 to 63, where the impulse record of the same circuit reads a peak
gain of 53.5 dB. The samples every fourth clock of path A differed from the idle run by 0.1 mV only.

**Cause.** The tone started at rising edge 0 with phase 0, so it was sampled at 0, 90, 180, 270
degrees: path A, which samples at the even edges, took only zero crossings, and path B alone was
driven. The bench measured one path's build-up, not the resonator's.

**Fix.** benches/tone.sp and benches/record.sp start the tone 2.5 us before edge 0, so that every
sampling edge sees it at 45 degrees plus a multiple of 90 and both paths take 0.71 of its
amplitude. The corrected record at tt is named in the README.
