// Tests of the loop model, run from the project root
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "sesdtc_model.h"

using namespace sesdtc;

namespace {

const char *kSample = "tests/cases/model_sample.params";

std::string sample_text() {
  std::ifstream file(kSample);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

// the sample with one line changed, removed or added
std::string edited(const std::string &key, const std::string &replacement) {
  std::istringstream input(sample_text());
  std::string out, line;
  bool found = false;
  while (std::getline(input, line)) {
    if (!found && line.rfind(key + " ", 0) == 0) {
      found = true;
      if (!replacement.empty()) out += replacement + "\n";
      continue;
    }
    out += line + "\n";
  }
  return out;
}

// the text with every line of one key removed
std::string without(const std::string &text, const std::string &key) {
  std::istringstream input(text);
  std::string line, out;
  while (std::getline(input, line))
    if (line.rfind(key + " ", 0) != 0) out += line + "\n";
  return out;
}

bool rejected(const std::string &text, const std::string &expected) {
  try {
    parse_params(text, "edited");
  } catch (const ParamError &error) {
    return std::string(error.what()).find(expected) != std::string::npos;
  }
  return false;
}

void parameter_reader() {
  Params params = read_params(kSample);
  check::report(params.dco_band == 81 && params.dco_points.size() == 3 && params.dtc_delay.size() == 273 &&
                    std::abs(params.fcw - (21 + 1.0 / 256)) < 1e-12,
                "params sample", "band %d, %zu bands, %zu DTC codes, FCW %.8f", params.dco_band,
                params.dco_points.size(), params.dtc_delay.size(), params.fcw);

  check::report(rejected(edited("sampler_noise_rms_s", ""), "missing key(s): sampler_noise_rms_s"),
                "params missing key", "a file without sampler_noise_rms_s is refused");
  check::report(rejected(edited("dco_prop_step_hz", ""), "missing key(s): dco_prop_step_hz"),
                "params missing key", "a file without dco_prop_step_hz is refused");

  // a file for runs without noise leaves out every noise key, and a report refuses it
  std::string quiet = sample_text();
  for (const char *key : {"sampler_noise_rms_s", "sampler_metastable_s", "dco_white_dbc_hz_1mhz",
                          "dco_flicker_corner_hz", "dtc_noise_rms_s"}) {
    std::istringstream input(quiet);
    std::string line, out;
    while (std::getline(input, line))
      if (line.rfind(std::string(key) + " ", 0) != 0) out += line + "\n";
    quiet = out;
  }
  bool refused = false;
  try {
    Params noiseless = parse_params(quiet, "noiseless");
    ReportOptions options;
    options.fast_cycles = 0;
    run_report(noiseless, options);
  } catch (const ParamError &error) {
    refused = std::string(error.what()).find("no noise") != std::string::npos;
  }
  check::report(refused, "params without noise", "read, and refused by the noisy report");

  // the drift sensitivities go together, and a drift needs them
  Params still = parse_params(without(without(sample_text(), "dco_kvdd_hz_per_v"), "dco_ktemp_hz_per_k"), "driftless");
  bool drift_refused = false;
  try {
    Loop loop(still, LoopOptions());
    loop.set_drift(0.01, 0);
  } catch (const ParamError &error) {
    drift_refused = std::string(error.what()).find("sensitivity") != std::string::npos;
  }
  check::report(!still.has_drift && params.has_drift && drift_refused, "params without drift",
                "read without both sensitivities, and a 10 mV drift is refused");
  check::report(rejected(edited("dco_kvdd_hz_per_v", ""), "missing key(s): dco_kvdd_hz_per_v"),
                "params half the drift", "a file with ktemp but no kvdd is refused");
  check::report(rejected(sample_text() + "dco_jitter_s 1e-12\n", "unknown key 'dco_jitter_s'"),
                "params unknown key", "a file with dco_jitter_s is refused");
  check::report(rejected(edited("dtc_noise_rms_s", "dtc_noise_rms_s 0.2e-1x2"), "not a number"),
                "params garbled number", "dtc_noise_rms_s 0.2e-1x2 is refused");
  check::report(rejected(edited("dtc_delay", "dtc_delay 0 4.0e-11 7"), "takes CODE S"),
                "params garbled table line", "a dtc_delay line with three values is refused");
  check::report(rejected(sample_text() + "dco_point 81 16384 5.6e9\n", "outside the bank") &&
                    rejected(sample_text() + "dco_point 81 -1 4.8e9\n", "outside the bank"),
                "params fine code outside the bank", "fine codes 16384 and -1 are refused");
  check::report(rejected(sample_text() + "dco_band 80\n", "given twice"), "params repeated key",
                "a second dco_band is refused");
  check::report(rejected(edited("dco_band", "dco_band 90"), "no dco_point"), "params band not listed",
                "dco_band 90 without its table is refused");

  check::report(rejected(edited("dco_point 81 4096", "dco_point 81 4096 4.9e9"), "does not rise"),
                "params band not rising", "band 81 with fine 4096 below fine 2048 is refused");

  // band and fine code of a preset start: the band whose range holds the target nearest its centre
  Preset low = preset_for(params, 20.5, 1.0, 14);
  Preset high = preset_for(params, 22.5, 1.0, 14);
  double low_hz = 20.5 * params.reference_hz - low.prop * params.dco_prop_step_hz;
  double high_hz = 22.5 * params.reference_hz - high.prop * params.dco_prop_step_hz;
  bool outside = true;
  for (double fcw : {19.0, 23.0}) {
    try {
      preset_for(params, fcw, 1.0, 14);
      outside = false;
    } catch (const ParamError &error) {
      outside = outside && std::string(error.what()).find("no band") != std::string::npos;
    }
  }
  check::report(low.band == 80 && std::abs(params.dco_frequency(80, low.fine) - low_hz) < 30e3 &&
                    high.band == 82 && std::abs(params.dco_frequency(82, high.fine) - high_hz) < 30e3 &&
                    std::abs(low.fine - 6879) <= 1 && std::abs(high.fine - 15570) <= 1 && outside,
                "params band for an FCW",
                "FCW 20.5 on band %d fine %d, 22.5 on band %d fine %d, FCW 19 and 23 beyond every band refused",
                low.band, low.fine, high.band, high.fine);

  // interpolation between listed points
  double middle = params.dco_frequency(81, 3072);
  double ends = 0.5 * (params.dco_frequency(81, 2048) + params.dco_frequency(81, 4096));
  check::report(std::abs(middle - ends) < 1e-3 && std::abs(params.dtc_delay_s(10.5) - 47.56e-12) < 1e-18,
                "params interpolation", "DCO %.1f Hz against %.1f Hz, DTC %.4f ps at code 10.5", middle, ends,
                params.dtc_delay_s(10.5) * 1e12);
  check::report(std::abs(parse_fcw("21+1/256") - 21.00390625) < 1e-12 && parse_fcw("22.125") == 22.125,
                "fcw notation", "21+1/256 and 22.125 read back");
}

// A tone of known peak amplitude, on and off a bin, and the largest of several.
void tone_measurement() {
  const double rate = 250e6;
  const int n = 1 << 15;
  for (double frequency : {rate / 256, rate / 256 * 1.37}) {
    std::vector<double> phase(n);
    for (int i = 0; i < n; i++) phase[i] = 0.02 * std::sin(2 * M_PI * frequency * i / rate + 0.3) + 0.001;
    Tone tone = measure_tone(phase, rate, frequency);
    double dbc = spur_dbc(tone.amplitude);
    check::report(std::abs(dbc - (-40.0)) < 0.1, "tone amplitude", "0.02 rad at %.1f kHz reads %.3f dBc (-40.00)",
                  frequency / 1e3, dbc);
  }

  std::vector<double> phase(n);
  for (int i = 0; i < n; i++)
    phase[i] = 0.004 * std::cos(2 * M_PI * 3 * rate / 256 * i / rate) +
               0.010 * std::cos(2 * M_PI * 7 * rate / 256 * i / rate) +
               0.002 * std::cos(2 * M_PI * 1 * rate / 256 * i / rate);
  Tone largest = largest_tone(phase, rate, rate / 256);
  check::report(std::abs(largest.frequency_hz - 7 * rate / 256) < 1 && std::abs(largest.amplitude - 0.010) < 1e-4,
                "largest tone", "%.1f kHz at %.5f rad (expected 6835.9 kHz at 0.01000)", largest.frequency_hz / 1e3,
                largest.amplitude);
}

// White phase of variance s^2 has a one-sided PSD 2 s^2 / f_R.
void jitter_integration() {
  const double rate = 250e6;
  const double sigma = 0.01;
  const double carrier = 5.25e9;
  Random random(7);
  std::vector<double> phase(1 << 18);
  for (auto &x : phase) x = sigma * random.gaussian();
  Spectrum spectrum = welch(phase, rate, 16384);
  double jitter = jitter_s(spectrum, carrier, 100e3, 50e6);
  double expected = std::sqrt(sigma * sigma * 2 * (50e6 - 100e3) / rate) / (2 * M_PI * carrier);
  check::report(std::abs(jitter / expected - 1) < 0.02, "jitter integral", "%.4f ps against %.4f ps",
                jitter * 1e12, expected * 1e12);

  // a band-limited check: half the band holds half the power
  double half = integrate(spectrum, 100e3, 62.5e6) / integrate(spectrum, 62.5e6, 124.9e6);
  check::report(std::abs(half - 1) < 0.03, "psd flat", "power below and above f_R/4 in the ratio %.3f", half);
}

// PSD level / f between the poles: slope -1 and the level itself.
void flicker_slope() {
  const double rate = 1e6;
  const double level = 4.0;
  FlickerSource source(level, rate, 1.0, 2.5e5, 11);
  std::vector<double> samples(1 << 21);
  for (auto &x : samples) x = source.next();
  Spectrum spectrum = welch(samples, rate, 1 << 15);

  double sx = 0, sy = 0, sxx = 0, sxy = 0, level_error = 0;
  int count = 0;
  for (size_t k = 1; k < spectrum.psd.size(); k++) {
    double f = spectrum.frequency_hz[k];
    if (f < 300 || f > 30e3) continue;
    double x = std::log10(f), y = std::log10(spectrum.psd[k]);
    sx += x;
    sy += y;
    sxx += x * x;
    sxy += x * y;
    level_error += 10 * std::log10(spectrum.psd[k] * f / level);
    count++;
  }
  double slope = (count * sxy - sx * sy) / (count * sxx - sx * sx);
  level_error /= count;
  check::report(std::abs(slope + 1) < 0.05, "flicker slope", "%.3f decades a decade from 300 Hz to 30 kHz", slope);
  check::report(std::abs(level_error) < 0.5, "flicker level", "PSD f within %.2f dB of the level", level_error);
}

// First-order loop G = g z^-1 / (1 - z^-1): |H| = 1/sqrt(2) where
// cos(theta) = (1 + (1 - g)^2 - 2 g^2) / (2 (1 - g)).
void linear_bandwidth() {
  for (double g : {0.02, 0.1, 0.3}) {
    LinearLoop loop;
    loop.reference_hz = 250e6;
    loop.dco_hz = 5.25e9;
    loop.kbb = 1e12;
    loop.kp_hz = g * loop.dco_hz * loop.reference_hz / loop.kbb;
    loop.ki_hz = 0;
    loop.update_share = 1;
    double theta = std::acos((1 + (1 - g) * (1 - g) - 2 * g * g) / (2 * (1 - g)));
    double expected = theta * loop.reference_hz / (2 * M_PI);
    double found = loop.bandwidth_hz();
    check::report(std::abs(found / expected - 1) < 1e-3, "bandwidth first order",
                  "g %.2f: %.4f MHz against %.4f MHz (small-gain estimate %.4f MHz)", g, found / 1e6, expected / 1e6,
                  g * loop.reference_hz / (2 * M_PI) / 1e6);
  }

  double sigma = 1e-12, window = 1.2e-12;
  double ratio = sampler_gain(sigma, window) / sampler_gain(sigma);
  check::report(std::abs(ratio - std::exp(-0.18)) < 1e-12 && std::abs(sampler_gain(sigma) * sigma - 0.797885) < 1e-6,
                "sampler gain", "sqrt(2/pi)/sigma, and %.4f of it with a 1.2 ps window at 1 ps", ratio);

  // the plan's figure: 130 kHz a decision, T_V 182 ps, sigma_e 1 ps gives about 3.0 MHz
  LinearLoop loop;
  loop.reference_hz = 250e6;
  loop.dco_hz = 1 / 182e-12;
  loop.kbb = sampler_gain(1e-12);
  loop.kp_hz = 130e3;
  loop.update_share = 1;
  double found = loop.bandwidth_hz();
  check::report(std::abs(found / 3.0e6 - 1) < 0.05, "bandwidth plan figure", "%.3f MHz against about 3.0 MHz",
                found / 1e6);
}

std::vector<double> short_run(uint64_t seed) {
  Params params = read_params(kSample);
  LoopOptions options;
  options.seed = seed;
  Loop loop(params, options);
  start_in_preset(loop, preset_for(params, params.fcw, 1.0, 14));
  std::vector<double> phase;
  loop.set_observer([&](const CycleRecord &record) {
    phase.push_back(record.phase_error);
    phase.push_back(record.timing_error);
  });
  loop.run(3000);
  return phase;
}

void seeds() {
  std::vector<double> first = short_run(5), again = short_run(5), other = short_run(6);
  check::report(first == again, "same seed", "two runs with seed 5 agree in all %zu values", first.size());
  size_t differ = 0;
  for (size_t i = 0; i < first.size(); i++) differ += first[i] != other[i];
  check::report(differ > first.size() / 2, "other seed", "seed 6 differs in %zu of %zu values", differ, first.size());
}

// Free-running DCO, logic held in reset: white FM reads back as L(1 MHz).
void dco_noise_level() {
  Params params = read_params(kSample);
  params.dco_flicker_corner_hz = 0;
  LoopOptions options;
  options.noise = NoiseSources::none();
  options.noise.dco = true;
  Loop loop(params, options);
  loop.set_reset(true);
  std::vector<double> step;
  double last = NAN;
  loop.set_observer([&](const CycleRecord &record) {
    if (!std::isnan(last)) step.push_back(record.phase_error - last);
    last = record.phase_error;
  });
  loop.run((1 << 17) + 1);

  // the first difference of phase is white: S = (2 sin(pi f / f_R))^2 S_phi
  Spectrum spectrum = welch(step, params.reference_hz, 4096);
  double sum = 0;
  int count = 0;
  for (size_t k = 1; k < spectrum.psd.size(); k++) {
    double f = spectrum.frequency_hz[k];
    if (f < 0.5e6 || f > 2e6) continue;
    double shaping = std::pow(2 * std::sin(M_PI * f / params.reference_hz), 2);
    sum += spectrum.psd[k] / shaping * f * f / 1e12;
    count++;
  }
  double dbc = 10 * std::log10(sum / count / 2);
  check::report(std::abs(dbc - params.dco_white_dbc_hz_1mhz) < 0.5, "dco white noise",
                "free-running L(1 MHz) %.2f dBc/Hz against %.2f", dbc, params.dco_white_dbc_hz_1mhz);
}

// R10: a 2.0 ps peak-to-peak INL at the fractional period gives
// (pi^2/4)(INL/T_V)^2 times |H|^2 at the spur. A cosine in the code is even
// about the middle of the period, so the LMS leaves K where it is. The DCO's
// noise is off, because its slow wander in sigma_e puts |H| from the
// linearisation off by about 0.5 dB near the peaking (see the transfer case).
void spur_known_answer() {
  Params params = read_params(kSample);
  const double lsb = 0.72e-12;
  const double inl_pp = 2.0e-12;
  const double fcw = params.fcw;
  const double period = 1 / (fcw * params.reference_hz);
  const double gain = period / lsb;
  for (auto &[code, delay] : params.dtc_delay) delay = 40e-12 + code * lsb + inl_pp / 2 * std::cos(2 * M_PI * code / gain);

  ReportOptions options;
  options.fcw = fcw;
  options.k_scale = 1.0;
  options.fast_cycles = 100000;
  options.settle_cycles = 20000;
  options.log2_measure = 16;
  options.noise.dco = false;
  Report report = run_report(params, options);

  double h = std::abs(report.linear.closed_loop(report.spur_hz));
  double expected = 10 * std::log10(M_PI * M_PI / 4 * std::pow(inl_pp / period, 2)) + 20 * std::log10(h);
  check::report(std::abs(report.spur_hz - params.reference_hz / 256) < 1, "spur frequency",
                "largest tone at %.1f kHz", report.spur_hz / 1e3);
  check::report(std::abs(report.spur_dbc - expected) < 0.5, "spur known answer",
                "%.2f dBc against %.2f dBc (|H| %.2f dB at sigma_e %.3f ps)", report.spur_dbc, expected,
                20 * std::log10(h), report.sigma_e_ps);
}

// The simulated loop against its linearisation near the bandwidth: a small
// reference phase modulation comes out on the DCO phase scaled by |H|.
void transfer_near_bandwidth(double metastable_window) {
  Params params = read_params(kSample);
  params.sampler_metastable_s = metastable_window;
  Preset preset = preset_for(params, params.fcw, 1.0, 14);
  LoopOptions options;
  options.seed = 3;
  Loop loop(params, options);
  start_in_preset(loop, preset);

  const int count = 1 << 15;
  const double frequency = 300.0 / count * params.reference_hz;  // about 2.3 MHz, on a bin
  const double amplitude = 0.3e-12;
  std::vector<double> phase, input;
  loop.set_observer([&](const CycleRecord &record) {
    phase.push_back(record.phase_error);
    input.push_back(record.sampler_input);
  });
  double offset = 0;
  for (int cycle = 0; cycle < 20000 + count; cycle++) {
    double next = amplitude * std::sin(2 * M_PI * frequency * (cycle + 1) / params.reference_hz);
    loop.run(1);
    loop.add_reference_step(next - offset);
    offset = next;
  }
  phase.erase(phase.begin(), phase.end() - count);
  input.erase(input.begin(), input.end() - count);

  double mean = 0, square = 0;
  for (double x : input) mean += x / count;
  for (double x : input) square += (x - mean) * (x - mean) / count;
  LinearLoop linear;
  linear.reference_hz = params.reference_hz;
  linear.dco_hz = params.fcw * params.reference_hz;
  linear.kbb = sampler_gain(std::sqrt(square), metastable_window);
  linear.kp_hz = preset.prop * params.dco_prop_step_hz;
  linear.ki_hz = 8 / 256.0 * params.fine_gain_hz(preset.band, preset.fine);
  linear.update_share = 0.5 - 1.5 / params.fcw;

  // reference timing amplitude as DCO phase
  double reference_phase = 2 * M_PI * amplitude * linear.dco_hz;
  double simulated = measure_tone(phase, params.reference_hz, frequency).amplitude / reference_phase;
  double predicted = std::abs(linear.closed_loop(frequency));
  bool ok = std::abs(20 * std::log10(simulated / predicted)) < 1.0;
  const char *format = "window %.2f ps, |H| at %.2f MHz: simulated %.2f dB, linearised %.2f dB (bandwidth %.2f MHz, "
                       "sigma_e %.3f ps)";
  // With the 84 kHz kick this table's sigma_e is mostly slow DCO wander, which
  // lowers sqrt(2/pi)/sigma_e below the gain the sampler has for a 2 MHz
  // signal. The measured tables at tt and ff agree within 0.2 dB at their
  // bandwidth; at ss, as here, the simulated loop is about 3 dB above.
  if (metastable_window < 0.5 * std::sqrt(square))
    check::listed_miss(ok, "transfer near bandwidth",
                       "with sigma_e mostly slow DCO wander the simulated loop is about 3 dB above the linearisation "
                       "near its bandwidth",
                       format, metastable_window * 1e12, frequency / 1e6, 20 * std::log10(simulated),
                       20 * std::log10(predicted), linear.bandwidth_hz() / 1e6, std::sqrt(square) * 1e12);
  else
    check::listed_miss(ok, "transfer near bandwidth",
                       "with a metastable window as wide as sigma_e the simulated loop lies between the sharp and "
                       "the windowed sampler gain",
                       format, metastable_window * 1e12, frequency / 1e6, 20 * std::log10(simulated),
                       20 * std::log10(predicted), linear.bandwidth_hz() / 1e6, std::sqrt(square) * 1e12);
}

// Band search over a full table, gain measurement, acquisition and lock.
void cold_start() {
  Params params = read_params("tests/cases/model_all_bands.params");
  ColdStartOptions options;
  options.fcw = params.fcw;
  options.cycles = 8000;
  ColdStartResult result = run_cold_start(params, options);
  double target = params.fcw * params.reference_hz;
  double miss = params.dco_frequency(result.final.band, result.final.fine) - target;
  check::report(result.lock_cycle > 0 && result.lock_cycle < 6000 && result.final.band == params.dco_band &&
                    std::abs(miss) < 2e6 && std::abs(result.k_fine_hz / 41.3e3 - 1) < 0.02,
                "cold start", "locked from cycle %lld on band %d fine %d (%.0f kHz off), K_fine read back %.2f kHz",
                (long long)result.lock_cycle, result.final.band, result.final.fine, miss / 1e3,
                result.k_fine_hz / 1e3);
}

// FREF stops for 250 cycles in lock and returns: ckv8 keeps running, so the
// logic flags the loss, gates the output and relocks afterwards.
void reference_stop() {
  Params params = read_params("tests/cases/model_all_bands.params");
  LoopOptions options;
  options.noise = NoiseSources::none();
  Loop loop(params, options);
  start_in_preset(loop, preset_for(params, params.fcw, 1.0, 14));
  int64_t flagged = -1, relocked = -1;
  loop.set_observer([&](const CycleRecord &record) {
    if (record.cycle >= 2000 && flagged < 0 && record.logic.lor && !record.logic.out_en) flagged = record.cycle;
    if (record.cycle >= 2250 && relocked < 0 && record.logic.locked && record.logic.out_en) relocked = record.cycle;
  });
  loop.run(2000);
  loop.set_reference_running(false);
  loop.run(250);
  loop.set_reference_running(true);
  loop.run(4000);
  check::report(flagged >= 2000 && flagged <= 2004 && relocked > 2250, "reference stop",
                "last edge in cycle 1999, lor with the output gated in cycle %lld, lock and output back in cycle %lld",
                (long long)flagged, (long long)relocked);
}

void step_settling() {
  std::vector<double> error = {5, 4, 3, 2, 0.5, -0.2, 1.5, 0.3, 0.1, 0.0};
  check::report(settle_cycles(error, 0, 0, 1) == 7, "settle count", "the last excursion ends at index 7");
  check::report(settle_cycles({0, 0, 3}, 0, 0, 1) == -1, "settle never", "an error still outside at the end");

  Params params = read_params(kSample);
  StepOptions options;
  options.fcw = params.fcw;
  options.start_error_s = 5e-12;
  options.step_s = 4e-12;
  StepResult result = run_step(params, options);
  double step = result.timing_error[options.step_at] - result.timing_error[options.step_at - 1];
  const double *first = &result.timing_error[kFirstTrackCycle];
  check::report(result.timing_error.size() == size_t(options.cycles) && std::abs(first[0] - 5e-12) < 1e-15 &&
                    first[1] > 4e-12,
                "step start", "%zu cycles, first tracked cycle %.3f ps, next %.3f ps", result.timing_error.size(),
                first[0] * 1e12, first[1] * 1e12);
  check::report(step < -3.5e-12 && step > -4.5e-12, "step sign",
                "a 4 ps later reference moves e by %.3f ps (DCO now early)", step * 1e12);
  check::report(result.settle_cycles > 20 && result.settle_cycles < 80, "step settles",
                "back within 1 ps in %lld cycles", (long long)result.settle_cycles);

  // a given start: the codes of the first tracked cycle are the ones asked for (gear off, so prop is
  // not multiplied)
  StepOptions given = options;
  given.gear = 0;
  Preset preset = preset_for(params, options.fcw, 1.0, 14);
  given.fine = preset.fine - 40;
  given.prop = preset.prop + 3;
  given.k_word = preset.k_word + 2048;
  StepResult moved = run_step(params, given);
  const LogicOutputs &at = moved.records[kFirstTrackCycle].logic;
  check::report(at.prop == preset.prop + 3 && std::abs(at.fine - (preset.fine - 40)) <= 2 && at.band == preset.band,
                "step given codes", "prop %d (asked %d), fine %d (asked %d), band %d", at.prop, preset.prop + 3,
                at.fine, preset.fine - 40, at.band);

  // a DCO frequency step of +200 kHz makes the DCO early, and the integral takes it out
  options.step_s = 0;
  options.frequency_step_hz = 200e3;
  options.cycles = 600;
  StepResult frequency = run_step(params, options);
  double lowest = 0;
  for (int64_t i = options.step_at; i < options.cycles; i++) lowest = std::min(lowest, frequency.timing_error[i]);
  check::report(lowest < -1e-12 && frequency.settle_cycles > 0, "frequency step",
                "+200 kHz pulls e down to %.2f ps and it settles in %lld cycles", lowest * 1e12,
                (long long)frequency.settle_cycles);
}

// Preset starts on the committed parameter files at FCW 21+1/256. The loop
// must keep lock from any start phase, and the lock window of the settling
// run (cycles 64 to 95) must sit on the sampler's decision point, which the
// gear's integral windup missed by 1.4 to 1.6 ps.
void preset_start() {
  for (const char *corner : {"tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"}) {
    Params params = read_params(std::string("model/params/") + corner + ".params");
    StepOptions options;
    options.fcw = parse_fcw("21+1/256");
    options.step_s = 0;
    options.step_at = 96;
    options.cycles = 100;

    int lost = 0, starts = 0;
    for (double start = -70e-12; start <= 70e-12; start += 20e-12, starts++) {
      options.start_error_s = start;
      StepResult result = run_step(params, options);
      for (int64_t i = kFirstTrackCycle; i < options.cycles; i++)
        if (!result.records[i].logic.locked) {
          lost++;
          break;
        }
    }
    check::report(lost == 0, "preset start phases", "%s: lock lost from %d of %d start errors, -70 to +70 ps",
                  corner, lost, starts);

    options.start_error_s = 15e-12;
    StepResult result = run_step(params, options);
    double mean = 0, worst = 0;
    for (int64_t i = 64; i < 96; i++) {
      mean += result.timing_error[i] / 32;
      worst = std::max(worst, std::abs(result.timing_error[i]));
    }
    check::report(std::abs(mean - params.sampler_offset_s) < 0.5e-12 && worst < 10e-12, "preset start window",
                  "%s from 15 ps: cycles 64 to 95 average %.2f ps against a decision point of %.2f ps, largest |e| "
                  "%.2f ps",
                  corner, mean * 1e12, params.sampler_offset_s * 1e12, worst * 1e12);
  }
}

}  // namespace

int main() {
  parameter_reader();
  tone_measurement();
  jitter_integration();
  flicker_slope();
  linear_bandwidth();
  seeds();
  dco_noise_level();
  step_settling();
  preset_start();
  cold_start();
  reference_stop();
  transfer_near_bandwidth(0.05e-12);
  transfer_near_bandwidth(1.3e-12);
  spur_known_answer();
  return check::finish();
}
