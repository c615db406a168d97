// Run scenarios: report, cold start and step
#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <numeric>

#include "sesdtc_model.h"

namespace sesdtc {

namespace {

void say(const std::function<void(const std::string &)> &log, const std::string &text) {
  if (log) log(text);
}

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char *pattern, ...) {
  char buffer[512];
  va_list args;
  va_start(args, pattern);
  vsnprintf(buffer, sizeof buffer, pattern, args);
  va_end(args);
  return buffer;
}

// spacing of the fractional tones: f_R / n for FCW = m / n in lowest terms
double tone_spacing(double fcw, double reference_hz) {
  long word = std::lround(fcw * 1024);
  long fraction = word % 1024;
  if (fraction == 0) return 0;
  long n = 1024 / std::gcd(fraction, 1024L);
  return reference_hz / n;
}

int band_for(const Params &params, double fcw) {
  double target = fcw * params.reference_hz;
  if (std::abs(fcw - params.fcw) < 1e-9) return params.dco_band;
  // the band whose fine range holds the target nearest its centre code
  int best = -1;
  int best_distance = 0;
  for (const auto &[band, points] : params.dco_points) {
    if (target < points.front().second || target > points.back().second) continue;
    int distance = std::abs(params.fine_for_frequency(band, target) - kFineCentre);
    if (best < 0 || distance < best_distance) {
      best_distance = distance;
      best = band;
    }
  }
  if (best < 0)
    throw ParamError(format("FCW %.6f needs %.4f GHz, which no band of the parameter file reaches (bands %d to %d)",
                            fcw, target / 1e9, params.dco_points.begin()->first,
                            params.dco_points.rbegin()->first));
  return best;
}

}  // namespace

Preset preset_for(const Params &params, double fcw, double k_scale, int mu_shift) {
  Preset preset;
  preset.fcw = fcw;
  double dco_hz = fcw * params.reference_hz;
  double period = 1 / dco_hz;

  // DTC gain over the codes a DCO period spans, refined once
  int last = params.dtc_delay.back().first;
  double k = period / params.dtc_lsb_s(last);
  k = period / params.dtc_lsb_s(std::min(last, static_cast<int>(std::ceil(k))));
  preset.k_codes = k;
  preset.k_word = static_cast<uint32_t>(std::lround(k * k_scale * 1024));

  preset.band = band_for(params, fcw);
  long prop = std::lround(kick_aim_hz(k * fcw) / params.dco_prop_step_hz);
  preset.prop = static_cast<int>(std::clamp(prop, 0L, 127L));
  // pb is high about half the time in lock, so the table sits half the swing below the target
  preset.fine = params.fine_for_frequency(preset.band, dco_hz - preset.prop * params.dco_prop_step_hz);
  preset.mu_shift = mu_shift;
  return preset;
}

void start_in_preset(Loop &loop, const Preset &preset) {
  loop.set_reset(true);
  loop.set_reset(false);
  loop.write_register(reg::kFcw, static_cast<uint32_t>(std::lround(preset.fcw * 1024)));
  loop.write_register(reg::kBand, preset.band);
  loop.write_register(reg::kFine, preset.fine);
  loop.write_register(reg::kProp, preset.prop);
  loop.write_register(reg::kDtcK, preset.k_word);
  loop.write_register(reg::kMu, preset.mu_shift);
  if (preset.gear >= 0) {
    uint32_t acq = loop.read_register(reg::kAcq) & ~reg::kGearMask;
    loop.write_register(reg::kAcq, acq | (static_cast<uint32_t>(preset.gear) << reg::kGearShift));
  }
  loop.write_register(reg::kCtrl, reg::kDcoEn | reg::kLmsEn | reg::kOutEn | reg::kPreset);
}

int integral_rho(Loop &loop) { return static_cast<int>(loop.read_register(reg::kRho) & 0xFFF); }

int64_t settle_cycles(const std::vector<double> &error, int64_t from, double target, double band) {
  int64_t last_outside = from - 1;
  for (int64_t i = from; i < int64_t(error.size()); i++)
    if (std::abs(error[i] - target) >= band) last_outside = i;
  if (last_outside == int64_t(error.size()) - 1) return -1;
  return last_outside + 1 - from;
}

Report run_report(const Params &params, const ReportOptions &options) {
  require_noise(params);
  Report report;
  report.fcw = options.fcw;
  const double dco_hz = options.fcw * params.reference_hz;

  LoopOptions loop_options;
  loop_options.seed = options.seed;
  loop_options.noise = options.noise;
  loop_options.reset_on_table_band = true;
  Loop loop(params, loop_options);

  // operating mu is the logic's own reset value
  loop.set_reset(true);
  loop.set_reset(false);
  int operating_mu = static_cast<int>(loop.read_register(reg::kMu) & 31);

  Preset preset = preset_for(params, options.fcw, options.k_scale, options.fast_mu_shift);
  if (options.prop >= 0) {
    preset.prop = options.prop;
    preset.fine = params.fine_for_frequency(preset.band, dco_hz - preset.prop * params.dco_prop_step_hz);
  }
  report.k_true = preset.k_codes;
  report.k_start = preset.k_word / 1024.0;
  say(options.log, format("preset: band %d, fine %d, prop %d, K %.3f codes (exact %.3f, LSB %.4f ps)",
                          preset.band, preset.fine, preset.prop, report.k_start, report.k_true,
                          1e12 / dco_hz / report.k_true));
  start_in_preset(loop, preset);
  if (!options.trim) loop.write_register(reg::kCtrl, loop.read_register(reg::kCtrl) | reg::kTrimFreeze);

  // converge with the large mu, then settle at the operating one
  bool unlisted = false;
  loop.set_observer([&](const CycleRecord &record) {
    if (record.cycle >= kFirstTrackCycle) unlisted |= record.unlisted_band;
  });
  const int64_t chunk = 200000;
  double k_before = report.k_start, k_now = report.k_start;
  for (int64_t done = 0; done < options.fast_cycles; done += chunk) {
    loop.run(std::min(chunk, options.fast_cycles - done));
    k_before = k_now;
    k_now = loop.read_register(reg::kKUsed) / 1024.0;
    say(options.log, format("  cycle %lld: K %.3f codes (%+.3f%% of exact)", (long long)loop.cycle(), k_now,
                            100 * (k_now / report.k_true - 1)));
  }
  if (std::abs(k_now - k_before) > 0.002 * report.k_true)
    say(options.log, "K still moved by more than 0.2% over the last 200000 cycles: the LMS has not converged");
  loop.write_register(reg::kMu, operating_mu);
  loop.run(options.settle_cycles);
  report.converge_cycles = options.fast_cycles + options.settle_cycles;
  say(options.log, format("converged over %lld cycles at mu 2^-%d, then %lld at the operating mu 2^-%d",
                          (long long)options.fast_cycles, options.fast_mu_shift,
                          (long long)options.settle_cycles, operating_mu));

  // measure
  const int64_t count = int64_t(1) << options.log2_measure;
  std::vector<double> phase, input;
  std::vector<int> props, pbs, decisions;
  phase.reserve(count);
  input.reserve(count);
  double fine_sum = 0;
  int64_t locked_cycles = 0;
  loop.set_observer([&](const CycleRecord &record) {
    unlisted |= record.unlisted_band;
    phase.push_back(record.phase_error);
    input.push_back(record.sampler_input - params.sampler_offset_s);
    fine_sum += record.logic.fine;
    props.push_back(record.logic.prop);
    pbs.push_back(record.logic.pb);
    decisions.push_back(record.q);
    locked_cycles += record.logic.locked;
  });
  loop.run(count);
  loop.set_observer(nullptr);
  report.measure_cycles = count;
  if (unlisted) throw ParamError("the loop ran on a band the parameter file does not list");

  // timing error at the sampler, its own noise included
  double mean = std::accumulate(input.begin(), input.end(), 0.0) / count;
  double square = 0;
  for (double x : input) square += (x - mean) * (x - mean);
  report.sigma_e_ps = std::sqrt(square / count) * 1e12;
  report.mean_e_ps = (mean + params.sampler_offset_s) * 1e12;
  report.locked = loop.outputs().locked && locked_cycles == count;
  auto [low, high] = std::minmax_element(phase.begin(), phase.end());
  report.phase_span_rad = *high - *low;
  say(options.log, format("lock: logic locked in %lld of %lld measured cycles, mean e %.3f ps, sigma_e %.3f ps",
                          (long long)locked_cycles, (long long)count, report.mean_e_ps, report.sigma_e_ps));

  report.k_end = loop.read_register(reg::kKUsed) / 1024.0;
  double spacing = tone_spacing(options.fcw, params.reference_hz);

  // spur
  if (spacing > 0) {
    Tone tone = largest_tone(phase, params.reference_hz, spacing);
    report.spur_dbc = spur_dbc(tone.amplitude);
    report.spur_hz = tone.frequency_hz;
  } else {
    report.spur_dbc = -INFINITY;
  }

  // jitter, fractional tones taken out for the random part
  int segment = std::min<int>(options.welch_segment, static_cast<int>(count));
  Spectrum spectrum = welch(phase, params.reference_hz, segment);
  Spectrum random = remove_tones(spectrum, spacing, 3);
  report.jitter_total_ps = jitter_s(spectrum, dco_hz, 100e3, 50e6) * 1e12;
  report.jitter_ps = jitter_s(random, dco_hz, 100e3, 50e6) * 1e12;

  // linearised loop at the measured sigma_e
  int fine_mean = static_cast<int>(std::lround(fine_sum / count));
  report.rho = integral_rho(loop);
  uint32_t trim = loop.read_register(reg::kBandwidth);
  report.trim_active = trim >> 31;
  report.trim_scale = (trim & 0x3FF) / 256.0;
  report.trim_estimate = ((trim >> 16) & 0x3FF) / 256.0;
  LinearLoop linear;
  linear.reference_hz = params.reference_hz;
  linear.dco_hz = dco_hz;
  linear.kbb = sampler_gain(report.sigma_e_ps * 1e-12);
  report.prop_mean = std::accumulate(props.begin(), props.end(), 0.0) / count;
  report.prop = static_cast<int>(std::lround(report.prop_mean));
  linear.kp_hz = report.prop_mean * params.dco_prop_step_hz;
  // the trim scales rho with g, its fraction dithered
  linear.ki_hz = report.rho * report.trim_scale / 256.0 * params.fine_gain_hz(loop.outputs().band, fine_mean);
  linear.update_share = 0.5 - 1.5 / options.fcw;
  report.kbb = linear.kbb;
  report.kp_hz = linear.kp_hz;
  report.ki_hz = linear.ki_hz;
  report.linear = linear;
  report.bw_mhz = linear.bandwidth_hz() / 1e6;
  LinearLoop windowed = linear;
  windowed.kbb = sampler_gain(report.sigma_e_ps * 1e-12, params.sampler_metastable_s);
  report.bw_window_mhz = windowed.bandwidth_hz() / 1e6;
  double peak = 0;
  for (double f = 1e4; f < params.reference_hz / 2; f *= 1.01) peak = std::max(peak, std::abs(linear.closed_loop(f)));
  report.peaking_db = 20 * std::log10(peak);

  // The trim's estimator on the measured cycles: the sign of each cycle's
  // perturbation against the decision after it, over pb-high cycles, gives
  // G = C prop / (2 a d).
  double correlation = 0, depth = 0;
  int64_t samples = 0;
  for (int64_t i = 0; i + 1 < count; i++) {
    double offset = props[i] - report.prop_mean;
    depth += std::abs(offset);
    if (!pbs[i] || std::abs(offset) < 0.5) continue;
    correlation += ((offset > 0) == (decisions[i + 1] != 0)) ? 1 : -1;
    samples++;
  }
  report.trim_depth = depth / (count - 1);
  report.bw_estimate_mhz = 0;
  if (samples > 0 && report.trim_depth > 0) {
    double gain = correlation / samples * report.prop_mean / (2 * linear.update_share * report.trim_depth);
    LinearLoop estimated = linear;
    estimated.kbb = gain / (linear.kp_hz / dco_hz / params.reference_hz);
    report.bw_estimate_mhz = estimated.bandwidth_hz() / 1e6;
  }

  // phase noise by source from the linear model, beside the simulated total
  const double omega0 = 2 * M_PI * dco_hz;
  const double white = 2 * std::pow(10.0, params.dco_white_dbc_hz_1mhz / 10) * 1e12;
  const double reference = 2 * std::pow(10.0, params.reference_floor_dbc_hz / 10) * options.fcw * options.fcw;
  const double per_edge = omega0 * omega0 * 2 / params.reference_hz;  // time variance to one-sided phase PSD
  const double sigma = report.sigma_e_ps * 1e-12;
  for (size_t k = 1; k < random.psd.size(); k++) {
    double f = random.frequency_hz[k];
    double h = std::norm(linear.closed_loop(f));
    double e = std::norm(linear.error(f));
    NoiseReport row;
    row.f_hz = f;
    row.total = random.psd[k];
    if (options.noise.dco) row.dco = white / (f * f) * (1 + params.dco_flicker_corner_hz / f) * e;
    if (options.noise.dtc) row.dtc = per_edge * params.dtc_noise_rms_s * params.dtc_noise_rms_s * h;
    if (options.noise.sampler) row.sampler = per_edge * params.sampler_noise_rms_s * params.sampler_noise_rms_s * h;
    if (options.noise.reference) row.reference = reference * h;
    row.bang_bang = per_edge * (1 / (linear.kbb * linear.kbb) - sigma * sigma) * h;
    report.noise.push_back(row);
  }
  return report;
}

ColdStartResult run_cold_start(const Params &params, const ColdStartOptions &options) {
  if (options.noise.any()) require_noise(params);
  LoopOptions loop_options;
  loop_options.seed = options.seed;
  loop_options.noise = options.noise;
  loop_options.preset_start = false;
  Loop loop(params, loop_options);
  loop.set_reset(true);
  loop.set_reset(false);
  Preset preset = preset_for(params, options.fcw, options.k_scale, 14);
  loop.write_register(reg::kFcw, static_cast<uint32_t>(std::lround(options.fcw * 1024)));
  loop.write_register(reg::kDtcK, preset.k_word);

  if (options.detour) loop.write_register(reg::kCtrl, loop.read_register(reg::kCtrl) | reg::kDetour);

  ColdStartResult result;
  loop.set_observer([&](const CycleRecord &record) { result.records.push_back(record); });
  for (int64_t done = 0; done < options.cycles;) {
    int64_t step = options.trace_every > 0 ? std::min(options.trace_every, options.cycles - done) : options.cycles;
    loop.run(step);
    done += step;
    if (options.trace_every <= 0) continue;
    ColdStartTrace row;
    row.cycle = loop.cycle();
    uint32_t status = loop.read_register(reg::kStatus);
    uint32_t bandwidth = loop.read_register(reg::kBandwidth);
    row.state = status & 7;
    row.locked = loop.outputs().locked;
    row.out_en = loop.outputs().out_en;
    row.detour = bandwidth & reg::kInDetour;
    row.calibrated = bandwidth & reg::kCalibrated;
    row.trim_scale = (bandwidth & 0x3FF) / 256.0;
    row.k = loop.read_register(reg::kKUsed) / 1024.0;
    uint32_t codes = loop.read_register(0x3C);
    row.band = codes & 0x7F;
    row.prop = (codes >> 8) & 0x7F;
    result.trace.push_back(row);
  }
  loop.set_observer(nullptr);

  for (int64_t i = int64_t(result.records.size()) - 1; i >= 0 && result.records[i].logic.locked; i--)
    result.lock_cycle = i;
  result.final = loop.outputs();
  result.status = loop.read_register(reg::kStatus);
  result.k_fine_hz = loop.read_register(reg::kKFine) * params.reference_hz / (1 << 27);
  return result;
}

StepResult run_step(const Params &params, const StepOptions &options) {
  const double dco_hz = options.fcw * params.reference_hz;
  if (std::abs(options.start_error_s) > 0.4 / dco_hz)
    throw std::invalid_argument("start error must stay within 0.4 DCO periods");
  if (options.step_at < kFirstTrackCycle + 32 || options.step_at >= options.cycles)
    throw std::invalid_argument("the step must come at least 32 cycles after the first tracked cycle (" +
                                std::to_string(kFirstTrackCycle) + ") and before the end");
  if (options.noise.any()) require_noise(params);

  // cycles counted from the first reference edge after reset
  std::vector<CycleRecord> records;
  auto simulate = [&](double start_phase, int64_t cycles) {
    records.clear();
    LoopOptions loop_options;
    loop_options.seed = options.seed;
    loop_options.noise = options.noise;
    loop_options.start_phase_cycles = start_phase;
    Loop loop(params, loop_options);
    loop.set_reset(true);
    loop.set_reset(false);
    int mu = static_cast<int>(loop.read_register(reg::kMu) & 31);
    Preset preset = preset_for(params, options.fcw, 1.0, mu);
    preset.gear = options.gear;
    if (options.band >= 0) preset.band = options.band;
    if (options.fine >= 0) preset.fine = options.fine;
    if (options.prop >= 0) preset.prop = options.prop;
    if (options.k_word >= 0) preset.k_word = static_cast<uint32_t>(options.k_word);
    start_in_preset(loop, preset);
    bool unlisted = false;
    loop.set_observer([&](const CycleRecord &record) {
      if (record.cycle >= kFirstTrackCycle) unlisted |= record.unlisted_band;
      records.push_back(record);
    });
    int64_t before = std::min(cycles, options.step_at);
    loop.run(before);
    if (cycles > before) {
      loop.add_reference_step(options.step_s);
      loop.add_dco_offset(options.frequency_step_hz);
      loop.run(cycles - before);
    }
    if (unlisted) throw ParamError("the loop ran on a band the parameter file does not list");
  };

  // The error of the first tracked cycle moves with the DCO's starting
  // phase, nearly one for one, so a few short trial runs place it. Not
  // exactly, because the reset cycles run at the logic's reset codes, and
  // where a ckr edge of theirs slips by a DCO period the error jumps by a
  // fraction of a picosecond. The closest trial is kept.
  double shift = 0, best_shift = 0, best_miss = INFINITY;
  for (int trial = 0; trial < 8; trial++) {
    simulate(shift, kFirstTrackCycle + 1);
    double miss = records.at(kFirstTrackCycle).timing_error - options.start_error_s;
    if (std::abs(miss) < std::abs(best_miss)) {
      best_miss = miss;
      best_shift = shift;
    }
    if (std::abs(miss) < 1e-16) break;
    shift += miss * dco_hz;
  }
  shift = best_shift;

  StepResult result;
  simulate(shift, options.cycles);
  for (const auto &record : records) result.timing_error.push_back(record.timing_error);
  result.records = std::move(records);
  double sum = 0;
  for (int64_t i = options.step_at - 32; i < options.step_at; i++) sum += result.timing_error[i];
  result.offset_s = sum / 32;
  result.settle_cycles = settle_cycles(result.timing_error, options.step_at, result.offset_s, options.settle_band_s);
  std::vector<double> before_step(result.timing_error.begin(), result.timing_error.begin() + options.step_at);
  result.start_settle_cycles = settle_cycles(before_step, kFirstTrackCycle, result.offset_s, options.start_band_s);
  return result;
}

}  // namespace sesdtc
