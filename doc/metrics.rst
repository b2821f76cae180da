Metrics and bench generator
===========================

``padweave.metrics`` turns the arrays that a bench writes into the figures of the specification, and ``padweave.benches`` writes the stimulus and the transient card of the dynamic benches. The static figures use an endpoint line, as in *Current-Steering DAC Fundamentals*, section 2.3. The dynamic figures, coherent sampling and DC removal follow *ADC/DAC Core Performance Metrics and Simulation Methods*, section "SNR, SFDR, THD, SNDR and ENOB", and the limit on the transient step follows its section "Simulation flow and reading results".

Every function takes numpy arrays or sequences and returns plain numbers or arrays. A missing, empty, non-finite, non-real or wrongly shaped input raises ``ValueError`` with a message that names it, so a bench whose output is damaged fails its row instead of reporting a figure.

Static linearity
----------------

``inl_dnl(levels)`` takes the output level at each code and returns the INL at every code and the DNL of every step, both in LSB. The LSB is the endpoint LSB, (V[last] - V[0]) / (codes - 1), and the ideal line runs from the first level to the last.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - DNL[k]
     - (V[k + 1] - V[k]) / LSB - 1, for the step from code k to k + 1
   * - INL[k]
     - (V[k] - V[0] - k LSB) / LSB

A transfer whose last level is not above its first is refused. A DAC of inverted sense gives a falling ramp, whose endpoint line fits it as well as a rising one, so it would otherwise show no error at all. At least three levels are needed.

``peak(values)`` returns the greatest magnitude of a curve with its index and its sign (``magnitude``, ``index``, ``sign``). On a tie the first index is taken. ``dnl_peak_lsb`` and ``inl_peak_lsb`` are ``peak(dnl).magnitude`` and ``peak(inl).magnitude``.

Coherent sampling
-----------------

A record of n points holds a tone in bin m when the tone frequency is m / n times the sample rate, which ``coherent(m, n, fs)`` returns. The record is then periodic, so a rectangular window leaves every tone and every harmonic in a bin of its own. ``check_pair(m, n)`` holds a pair to these rules and names every rule that fails:

- n is a power of two of at least 16,
- m is odd and shares no factor with n,
- 0 < m < n / 2,
- no harmonic from 2 to 7, folded into the first Nyquist zone, lands on DC or on the tone.

A pair that shares a factor raises ``HarmonicFolding``, a subclass of ``ValueError``, because such a record repeats within itself and its harmonics fold onto the tone and onto each other. M = 16 with n = 256 is the usual case. The other rules raise ``ValueError``. With n a power of two of at least 16 and m odd, no harmonic up to the 7th can fold onto DC or onto the tone, so the last rule is reached only by shorter records. ``check_pair(3, 8)`` is refused for that reason as well as for its length, because its 7th harmonic lies in bin 21, which folds to bin 3.

``harmonic_bins(m, n)`` lists the distinct bins of harmonics 2 to 7 after folding, and ``folded_bin(k, n)`` folds one bin.

Spectrum and dynamic figures
----------------------------

``remove_dc(record)`` subtracts the mean. ``spectrum(record, m)`` refuses a record whose mean exceeds 1e-9 of its RMS value, so DC removal is never silently skipped, and checks the pair of m and the record length. It returns the one-sided power in bins 0 to n / 2, scaled so that a sine of amplitude A gives A² / 2 in its bin and the bins add up to the mean square of the record.

The dynamic figures below are computed from that spectrum. The tone power P_sig is the power of bin m. The harmonic power is the sum over the bins of harmonics 2 to 7. The noise power is the sum over every other bin except DC, including bin n / 2.

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
     - Definition
   * - ``snr``
     - SNR, dB
     - 10 log10(P_sig / P_noise)
   * - ``thd``
     - THD, dB
     - 10 log10(P_sig / sum of P_harm)
   * - ``sndr``
     - SNDR, dB
     - 10 log10(P_sig / (P_noise + sum of P_harm))
   * - ``sfdr``
     - SFDR, dBc
     - 10 log10(P_sig / P_spur), with P_spur the largest bin other than DC and the tone, harmonic or not
   * - ``enob``
     - ENOB, bits
     - (SNDR - 1.76) / 6.02
   * - ``bin_dbfs``
     - tone in one bin, dBFS
     - 10 log10(P_k / (A_fs² / 2)), with A_fs the amplitude of a full-scale sine

THD keeps the sign of the reference definition. It is the tone power over the harmonic power, so it is positive and a larger THD is better. A harmonic level in dBc, as some datasheets give it, is -THD.

A figure whose ratio has nothing below the line, such as THD of a record with no power at all in its harmonic bins, is refused rather than reported as infinite. A record whose largest bin other than DC is not bin m is refused too, because m is then wrong or the tone is missing.

Residual of a line fit
----------------------

``residual(record, codes)`` fits the record as gain times code plus offset by least squares and returns the gain, the offset and the record less the fit. A gain that is not positive is refused, as is a fit whose codes are all equal.

The ``ripple`` bench needs it. Bin 29 of the ideal 8-bit record of the ``fft`` bench (m = 13, n = 256) already holds -71.4 dBFS of quantisation, so a ripple tone read from the plain spectrum is the sum of the two. The fit takes out the quantised sine with the codes that made it, and the residual holds the ripple alone.

Bench generator
---------------

``python3 -m padweave.benches sine --m 13 --n 256 --fs 100e6 --warmup 4 --out FILE`` writes an include file for a dynamic bench. It holds a PWL source for ``CLK`` and for each of ``D7`` to ``D0``, and a ``.tran`` card. Each high level is ``{vdd}``, so the bench's supply parameter sets it. The first line of the file names the command and the time at which the record starts.

The codes are an offset-binary full-scale sine, floor(127.5 (1 + sin(2 pi m k / n)) + 0.5) for sample k. ``--warmup`` puts the last samples of the record in front of it, so the record itself starts in the periodic steady state.

.. list-table::
   :header-rows: 1

   * - Event
     - Time of its 50 % point
   * - ``CLK`` rises before sample k
     - (k + 1/2) / fs
   * - Code of sample k is launched
     - (k + 1/2) / fs + 200 ps
   * - ``CLK`` falls, sample k starts
     - (k + 1) / fs
   * - End of the transient
     - the falling edge after the last sample

Every edge takes 100 ps, and the data edge must end before the falling edge begins, so the generator refuses a sample rate above 1 / (2 x 300 ps), about 1.67 GHz. ``CLK`` is low from 0 s, so the latches pass the first code into the operating point, and its duty cycle is 50 %. The output of sample k therefore lasts from one falling edge to the next, which is the window that the ``fft`` bench averages over. ``padweave.benches.falling_edge`` gives these times to the post scripts, so that the stimulus and its reading share one definition.

The ``.tran`` card uses a maximum step of 1 / (20 fs) unless a smaller one is asked for (the ``settle`` bench asks for 20 ps). A step past 1 / (20 fs) is refused. Every check, the pair of m and n first, is made before any text is built, and a refused command writes no file and exits with status 2. The same command writes the include files of the DC benches (``python3 -m padweave.benches static --out FILE``, and likewise ``mc`` and ``psrr``), which ``doc/benches.rst`` describes.

Tests
-----

``tests/test_metrics.py`` and ``tests/test_benches.py`` hold the library and the generator to the definitions above. The figures below were computed on this version from the records of those tests.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - What it shows
   * - ``test_snr_of_ideal_sine_is_6_02_n_plus_1_76``
     - Ideal quantised sines of 6, 8, 10 and 12 bits, 4096 points, m = 1021, start phases of 0, 0.3 and 1.0 rad, give 6.02 N + 1.76 dB within 0.2 dB. The misses range from -0.07 dB to +0.15 dB, the largest at 12 bits. ``test_bench_codes_give_the_ideal_snr`` does the same with the codes of the generator, and ``test_enob_of_ideal_sine_is_its_resolution`` gives ENOB within 0.05 bits of N.
   * - ``test_figures_agree_with_periodogram``
     - SNR, THD, SNDR and SFDR from an independent computation with ``scipy.signal.periodogram`` agree within 0.1 dB, on an ideal 8-bit record and on a record with harmonics 2, 3 and 7 (the 7th folded), a spur, noise and an offset. On this version they agree to rounding.
   * - ``test_figures_match_hand_calculation``
     - A record built from six tones of known amplitude gives SNR, THD, SNDR, SFDR and ENOB as worked by hand, within 1e-6 dB.
   * - ``test_inl_dnl_of_a_hand_worked_transfer``
     - A 3-bit transfer with an endpoint LSB of 1.1 gives INL and DNL in elevenths as worked by hand, with peaks of 4/11 at code 3 (INL) and at step 2 (DNL).
   * - ``test_reversed_ramp_is_refused``
     - A falling transfer raises ``ValueError``.
   * - ``test_peak_takes_the_greatest_magnitude``
     - Unequal positive and negative values in both orders give the greater magnitude with its index and sign.
   * - ``test_shared_factor_is_flagged_as_folding``, ``test_generator_refuses_a_pair``
     - M = 16, 12 or 2 with n = 256 raises ``HarmonicFolding``. The generator refuses n = 200, m even, m sharing a factor with n, m = n / 2 and m = n / 2 + 1, and ``test_maximum_step_just_past_a_twentieth_of_the_period_is_refused`` refuses a step 0.1 % past 1 / (20 fs).
   * - ``test_residual_recovers_the_ripple_tone``, ``test_plain_spectrum_misreads_the_ripple_tone``
     - An ideal 8-bit record with a -70 dBFS tone added in bin 29 gives -70.00 dBFS on the residual and -64.67 dBFS on the plain spectrum.
   * - ``test_each_sample_latches_its_own_code``, ``test_ngspice_reads_the_stimulus``
     - The written sources hold each code across the falling edge of its sample, read from the PWL text and from an ngspice run of it.
   * - ``test_ideal_bench_record_leaves_room_under_the_rows``
     - The quantised 256-point record of the ``fft`` bench has an SFDR of 58.88 dBc and an ENOB of 7.905 bits, the ceilings of the record itself. The averages of the bench can read slightly above them, because the output's delay mixes a part of the previous code into each average (``doc/benches.rst``).

Two faults in ``signoff/dac8.toml`` plant bugs in copies of the library and run these tests as commands. ``harmonics_as_noise`` leaves the harmonic bins in the noise sum, which lowers SNR of the distorted record by 9.8 dB and fails the periodogram test. ``dnl_min_for_max`` makes ``peak`` take the smallest magnitude, which fails its test on unequal values.

A 256-point record is not used for the SNR test, because its quantisation error is not white. With the quantiser of the tests, m = 13 and 6 to 12 bits, it misses the formula by -0.26 dB to +0.36 dB at a start phase of 0, and by up to 1.43 dB over 41 start phases within one sample. The 256-point record serves the ``fft`` bench only.
