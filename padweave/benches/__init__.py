"""Stimulus and analysis lines of the benches, written for the xschem testbenches to include."""

from padweave.benches.dc import (BENCHES, PSRR_CODES, PSRR_FREQUENCY, TEST_CURRENT, check_codes,
                                 code_sources, mc_bench, psrr_bench, static_bench, sweep_bench)
from padweave.benches.sine import (BITS, EDGE, HIGH, LAUNCH, LOW, check_rate, falling_edge,
                                   fastest_rate, sine_bench, sine_codes, stimulus, stop_time,
                                   tran_card)
from padweave.benches.tran import (FS, M, N, WARMUP, fft_bench, fft_codes, record_windows,
                                   ripple_bench, settle_bench, settle_steps)
