// Command line of the loop model
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <string>

#include "sesdtc_model.h"

using namespace sesdtc;

namespace {

const char *kUsage =
    "usage: sesdtc_model report --params FILE [--out DIR] [--seed N] [--fcw X] [--k-scale S]\n"
    "                           [--fast-cycles N] [--settle-cycles N] [--log2-measure N] [--quiet SOURCE]...\n"
    "                           [--dco-noise-db D] [--sampler-white-ps W] [--prop P]\n"
    "                           [--trim 0|1]\n"
    "       sesdtc_model step --params FILE [--out DIR] [--seed N] [--fcw X] [--start-error-ps E]\n"
    "                         [--step-ps S] [--frequency-step-hz H] [--step-at N] [--cycles N] [--gear G] [--noise]\n"
    "                         [--band B] [--fine F] [--prop P] [--k-word W]\n"
    "       sesdtc_model cold --params FILE [--out DIR] [--seed N] [--fcw X] [--k-scale S] [--cycles N] [--noise]\n"
    "                         [--detour 0|1] [--trace-every N] [--dco-noise-db D]\n"
    "       sesdtc_model check --params FILE\n"
    "--parameters is the same as --params. Step cycles count from the first reference edge after reset.\n"
    "FCW as a number or A+B/C. --quiet turns off one noise source: dco, dtc, sampler or reference.\n"
    "--dco-noise-db raises (or lowers) the DCO's white and flicker noise by D dB; --sampler-white-ps adds\n"
    "W ps rms of white timing noise at the sampler to its own.\n";

struct Arguments {
  std::string command;
  std::map<std::string, std::string> values;
  std::vector<std::string> quiet;
  bool noise = false;
};

Arguments parse(int argc, char **argv) {
  if (argc < 2) throw std::invalid_argument("no command");
  Arguments arguments;
  arguments.command = argv[1];
  for (int i = 2; i < argc; i++) {
    std::string option = argv[i];
    if (option == "--noise") {
      arguments.noise = true;
      continue;
    }
    if (option.rfind("--", 0) != 0 || i + 1 >= argc) throw std::invalid_argument("bad option " + option);
    std::string value = argv[++i];
    if (option == "--quiet") arguments.quiet.push_back(value);
    else if (option == "--parameters") arguments.values["params"] = value;
    else arguments.values[option.substr(2)] = value;
  }
  return arguments;
}

double number(const Arguments &arguments, const std::string &name, double fallback) {
  auto found = arguments.values.find(name);
  if (found == arguments.values.end()) return fallback;
  size_t used = 0;
  double value = std::stod(found->second, &used);
  if (used != found->second.size()) throw std::invalid_argument("--" + name + " is not a number");
  return value;
}

long integer(const Arguments &arguments, const std::string &name, long fallback) {
  double value = number(arguments, name, fallback);
  if (value != std::floor(value)) throw std::invalid_argument("--" + name + " is not an integer");
  return static_cast<long>(value);
}

std::string text(const Arguments &arguments, const std::string &name, const std::string &fallback) {
  auto found = arguments.values.find(name);
  return found == arguments.values.end() ? fallback : found->second;
}

void check_options(const Arguments &arguments, std::initializer_list<const char *> known) {
  for (const auto &[name, value] : arguments.values) {
    bool ok = false;
    for (const char *k : known) ok |= name == k;
    if (!ok) throw std::invalid_argument("unknown option --" + name + " for " + arguments.command);
  }
}

Params load(const Arguments &arguments) {
  std::string path = text(arguments, "params", "");
  if (path.empty()) throw std::invalid_argument("--params is required");
  return read_params(path);
}

double dbc(double psd) { return psd > 0 ? 10 * std::log10(psd / 2) : -400; }

int report_command(const Arguments &arguments) {
  check_options(arguments, {"params", "out", "seed", "fcw", "k-scale", "fast-cycles", "settle-cycles", "log2-measure",
                            "dco-noise-db", "sampler-white-ps", "prop", "trim"});
  Params params = load(arguments);

  // noise off its estimate: the DCO's PSD moved by a number of dB, white noise added at the sampler
  double dco_noise_db = number(arguments, "dco-noise-db", 0);
  double sampler_white_s = number(arguments, "sampler-white-ps", 0) * 1e-12;
  if (std::abs(dco_noise_db) > 20) throw std::invalid_argument("--dco-noise-db takes -20 to 20");
  if (sampler_white_s < 0 || sampler_white_s > 10e-12) throw std::invalid_argument("--sampler-white-ps takes 0 to 10");
  params.dco_white_dbc_hz_1mhz += dco_noise_db;
  params.sampler_noise_rms_s = std::hypot(params.sampler_noise_rms_s, sampler_white_s);
  ReportOptions options;
  options.seed = integer(arguments, "seed", 1);
  options.fcw = arguments.values.count("fcw") ? parse_fcw(arguments.values.at("fcw")) : params.fcw;
  options.k_scale = number(arguments, "k-scale", 1.05);
  options.fast_cycles = integer(arguments, "fast-cycles", options.fast_cycles);
  options.settle_cycles = integer(arguments, "settle-cycles", options.settle_cycles);
  options.log2_measure = static_cast<int>(integer(arguments, "log2-measure", options.log2_measure));
  options.prop = static_cast<int>(integer(arguments, "prop", -1));
  options.trim = integer(arguments, "trim", 1) != 0;
  if (options.prop < -1 || options.prop > 127) throw std::invalid_argument("--prop takes 0 to 127");
  if (options.log2_measure < 15) throw std::invalid_argument("the spur needs at least 2^15 measured cycles");
  for (const auto &source : arguments.quiet) {
    if (source == "dco") options.noise.dco = false;
    else if (source == "dtc") options.noise.dtc = false;
    else if (source == "sampler") options.noise.sampler = false;
    else if (source == "reference") options.noise.reference = false;
    else throw std::invalid_argument("unknown noise source " + source);
  }
  options.log = [](const std::string &line) { std::printf("# %s\n", line.c_str()); };

  std::printf("# loop model (event-driven, Verilated logic), corner %s, wire_cap %g, max_step %g s, seed %llu\n",
              params.corner.c_str(), params.wire_cap, params.max_step_s, (unsigned long long)options.seed);
  std::printf("# FCW %.8f, K preset %.3f of exact, noise: dco %d dtc %d sampler %d reference %d\n", options.fcw,
              options.k_scale, options.noise.dco, options.noise.dtc, options.noise.sampler, options.noise.reference);
  if (dco_noise_db != 0 || sampler_white_s > 0)
    std::printf("# noise off its estimate: DCO %+.1f dB, sampler %.3f ps rms with %.3f ps of white noise added\n",
                dco_noise_db, params.sampler_noise_rms_s * 1e12, sampler_white_s * 1e12);
  Report report = run_report(params, options);

  std::string out = text(arguments, "out", ".");
  std::string csv = out + "/phase_noise.csv";
  std::ofstream file(csv);
  if (!file) throw std::runtime_error("cannot write " + csv);
  file << "f_hz,total_dbc_hz,dco_dbc_hz,dtc_dbc_hz,sampler_dbc_hz,reference_dbc_hz,bang_bang_dbc_hz,linear_sum_dbc_hz\n";
  Spectrum linear_sum;
  for (const auto &row : report.noise) {
    double sum = row.dco + row.dtc + row.sampler + row.reference + row.bang_bang;
    linear_sum.frequency_hz.push_back(row.f_hz);
    linear_sum.psd.push_back(sum);
    char line[256];
    std::snprintf(line, sizeof line, "%.1f,%.2f,%.2f,%.2f,%.2f,%.2f,%.2f,%.2f\n", row.f_hz, dbc(row.total),
                  dbc(row.dco), dbc(row.dtc), dbc(row.sampler), dbc(row.reference), dbc(row.bang_bang), dbc(sum));
    file << line;
  }
  file.close();
  if (!file) throw std::runtime_error("cannot write " + csv);
  linear_sum.frequency_hz.insert(linear_sum.frequency_hz.begin(), 0);
  linear_sum.psd.insert(linear_sum.psd.begin(), 0);
  double linear_jitter = jitter_s(linear_sum, report.fcw * params.reference_hz, 100e3, 50e6) * 1e12;

  std::printf("# K: exact %.3f, start %.3f, end %.3f codes (%+.3f%%)\n", report.k_true, report.k_start, report.k_end,
              100 * (report.k_end / report.k_true - 1));
  std::printf("# gains: prop %d x %.1f Hz = %.1f kHz a decision, rho %d/256 LSB x %.3f = %.2f kHz a decision, "
              "K_BB %.4g /ps\n",
              report.prop, params.dco_prop_step_hz, report.kp_hz / 1e3, report.rho, report.trim_scale, report.ki_hz / 1e3,
              report.kbb * 1e-12);
  std::printf("# bw_mhz takes the sampler gain sqrt(2/pi)/sigma_e; with the gain lowered by the %.3f ps "
              "metastable window it would be %.3f MHz\n",
              params.sampler_metastable_s * 1e12, report.bw_window_mhz);
  std::printf("# bandwidth trim: %s, scale %.3f, last estimate %.3f of its target; mean prop %.2f, mean "
              "|perturbation| %.2f; the estimator over the measured cycles gives %.3f MHz\n",
              report.trim_active ? "active" : "frozen", report.trim_scale, report.trim_estimate, report.prop_mean,
              report.trim_depth, report.bw_estimate_mhz);
  std::printf("# closed-loop peaking %.2f dB; largest fractional spur at %.1f kHz over %lld cycles\n",
              report.peaking_db, report.spur_hz / 1e3, (long long)report.measure_cycles);
  std::printf("# jitter 100 kHz to 50 MHz is an estimate from simulated device noise and sensitivities:\n");
  std::printf("#   random %.3f ps (tones removed), with the fractional tones %.3f ps, linear model of the sources %.3f ps\n",
              report.jitter_ps, report.jitter_total_ps, linear_jitter);
  std::printf("# phase noise by source written to %s\n", csv.c_str());
  bool slipped = report.phase_span_rad > M_PI;
  std::printf("# model lock: DCO phase error spans %.3f rad peak to peak while measured%s\n", report.phase_span_rad,
              slipped ? ", so the loop slipped cycles" : "");
  std::printf("locked = %d\n", report.locked ? 1 : 0);
  std::printf("sigma_e_ps = %.4f\n", report.sigma_e_ps);
  std::printf("spur_dbc = %.2f\n", report.spur_dbc);
  std::printf("jitter_ps = %.4f\n", report.jitter_ps);
  std::printf("bw_mhz = %.3f\n", report.bw_mhz);
  if (slipped) {
    std::fprintf(stderr, "sesdtc_model: the loop did not hold lock while measured\n");
    return 1;
  }
  return 0;
}

int step_command(const Arguments &arguments) {
  check_options(arguments,
                {"params", "out", "seed", "fcw", "start-error-ps", "step-ps", "frequency-step-hz", "step-at", "cycles",
                 "gear", "band", "fine", "prop", "k-word"});
  Params params = load(arguments);
  StepOptions options;
  options.seed = integer(arguments, "seed", 1);
  if (arguments.values.count("fcw")) options.fcw = parse_fcw(arguments.values.at("fcw"));
  options.start_error_s = number(arguments, "start-error-ps", 5) * 1e-12;
  options.step_s = number(arguments, "step-ps", 4) * 1e-12;
  options.frequency_step_hz = number(arguments, "frequency-step-hz", 0);
  options.step_at = integer(arguments, "step-at", 200);
  options.cycles = integer(arguments, "cycles", 300);
  options.gear = static_cast<int>(integer(arguments, "gear", -1));
  if (options.gear < -1 || options.gear > 3) throw std::invalid_argument("--gear takes 0 (off) to 3");
  options.band = static_cast<int>(integer(arguments, "band", -1));
  options.fine = static_cast<int>(integer(arguments, "fine", -1));
  options.prop = static_cast<int>(integer(arguments, "prop", -1));
  options.k_word = integer(arguments, "k-word", -1);
  if (options.band < -1 || options.band > 127 || options.fine < -1 || options.fine > 16383 || options.prop < -1 ||
      options.prop > 127 || options.k_word < -1 || options.k_word >= (int64_t(512) << 10))
    throw std::invalid_argument("--band, --fine, --prop and --k-word take the logic's code widths");
  if (arguments.noise) options.noise = NoiseSources();

  std::printf("# loop model (event-driven, Verilated logic), corner %s, wire_cap %g, max_step %g s\n",
              params.corner.c_str(), params.wire_cap, params.max_step_s);
  std::printf("# phase step: FCW %.8f, start error %.3f ps at cycle %d, step %.3f ps at cycle %lld, "
              "%lld cycles, noise %s\n",
              options.fcw, options.start_error_s * 1e12, kFirstTrackCycle, options.step_s * 1e12,
              (long long)options.step_at,
              (long long)options.cycles, (arguments.noise ? "on (seed " + std::to_string(options.seed) + ")" : std::string("off")).c_str());
  if (options.frequency_step_hz != 0)
    std::printf("# and a DCO frequency step of %.1f kHz at the same cycle\n", options.frequency_step_hz / 1e3);
  StepResult result = run_step(params, options);

  // two files: the timing error alone, and every cycle with the codes
  std::string out = text(arguments, "out", ".");
  std::string csv = out + "/step_response.csv";
  std::string detail = out + "/step_cycles.csv";
  std::ofstream file(csv), cycles_file(detail);
  if (!file || !cycles_file) throw std::runtime_error("cannot write " + csv + " or " + detail);
  file << "cycle,timing_error_ps\n";
  cycles_file << "cycle,timing_error_ps,q,cnt,code,fine,pb,prop,band,locked\n";
  for (size_t i = 0; i < result.records.size(); i++) {
    const CycleRecord &record = result.records[i];
    const LogicOutputs &logic = record.logic;
    char line[160];
    std::snprintf(line, sizeof line, "%zu,%.4f\n", i, record.timing_error * 1e12);
    file << line;
    std::snprintf(line, sizeof line, "%zu,%.4f,%d,%d,%d,%d,%d,%d,%d,%d\n", i, record.timing_error * 1e12, record.q,
                  record.cnt, logic.code, logic.fine, logic.pb, logic.prop, logic.band, logic.locked);
    cycles_file << line;
  }
  file.close();
  cycles_file.close();
  if (!file || !cycles_file) throw std::runtime_error("cannot write " + csv + " or " + detail);
  std::printf("# timing error every cycle written to %s, codes beside it in %s\n", csv.c_str(), detail.c_str());
  std::printf("# cycles count from the first reference edge after reset; the preset codes act from cycle %d on\n",
              kFirstTrackCycle);
  std::printf("# settling: error back within %.1f ps of its mean over the 32 cycles before the step, for good\n",
              options.settle_band_s * 1e12);
  std::printf("# settle_cycles: error within %.1f ps of that mean for good before the step, counted from cycle %d\n",
              options.start_band_s * 1e12, kFirstTrackCycle);
  std::printf("start_error_ps = %.4f\n", result.timing_error.at(kFirstTrackCycle) * 1e12);
  std::printf("step_offset_ps = %.4f\n", result.offset_s * 1e12);
  if (result.start_settle_cycles < 0) {
    std::fprintf(stderr, "sesdtc_model: the error did not settle from its start before the step\n");
    return 1;
  }
  std::printf("settle_cycles = %lld\n", (long long)result.start_settle_cycles);
  if (result.settle_cycles < 0) {
    std::fprintf(stderr, "sesdtc_model: the error did not settle after the step\n");
    return 1;
  }
  std::printf("step_settle_cycles = %lld\n", (long long)result.settle_cycles);
  return 0;
}

int cold_command(const Arguments &arguments) {
  check_options(arguments, {"params", "out", "seed", "fcw", "k-scale", "cycles", "detour", "trace-every", "dco-noise-db"});
  Params params = load(arguments);
  double dco_noise_db = number(arguments, "dco-noise-db", 0);
  if (std::abs(dco_noise_db) > 20) throw std::invalid_argument("--dco-noise-db takes -20 to 20");
  params.dco_white_dbc_hz_1mhz += dco_noise_db;
  ColdStartOptions options;
  options.detour = integer(arguments, "detour", 0) != 0;
  options.trace_every = integer(arguments, "trace-every", 0);
  options.seed = integer(arguments, "seed", 1);
  options.fcw = arguments.values.count("fcw") ? parse_fcw(arguments.values.at("fcw")) : params.fcw;
  options.k_scale = number(arguments, "k-scale", 1.0);
  options.cycles = integer(arguments, "cycles", options.cycles);
  if (!arguments.noise) options.noise = NoiseSources::none();

  std::printf("# loop model (event-driven, Verilated logic), corner %s: cold start with band search, FCW %.8f, "
              "%lld cycles, noise %s, DCO noise %+.1f dB, detour %s\n",
              params.corner.c_str(), options.fcw, (long long)options.cycles, arguments.noise ? "on" : "off",
              dco_noise_db, options.detour ? "enabled" : "off");
  ColdStartResult result = run_cold_start(params, options);
  if (!result.trace.empty())
    std::printf("# cycle state detour calibrated K band prop locked out_en trim_scale (prop includes the trim's "
                "perturbation)\n");
  for (const auto &row : result.trace)
    std::printf("# %7lld %d %d %d %8.3f %3d %3d %d %d %.3f\n", (long long)row.cycle, row.state, row.detour,
                row.calibrated, row.k, row.band, row.prop, row.locked, row.out_en, row.trim_scale);

  std::string csv = text(arguments, "out", ".") + "/cold_start.csv";
  std::ofstream file(csv);
  if (!file) throw std::runtime_error("cannot write " + csv);
  file << "cycle,timing_error_ps,q,cnt,code,fine,pb,prop,band,locked,lor,out_en\n";
  for (const auto &record : result.records) {
    const LogicOutputs &logic = record.logic;
    char line[160];
    std::snprintf(line, sizeof line, "%lld,%.4f,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", (long long)record.cycle,
                  record.timing_error * 1e12, record.q, record.cnt, logic.code, logic.fine, logic.pb, logic.prop,
                  logic.band, logic.locked, logic.lor, logic.out_en);
    file << line;
  }
  file.close();
  if (!file) throw std::runtime_error("cannot write " + csv);
  std::printf("# every cycle written to %s; STATUS 0x%08x, K_fine read back %.2f kHz\n", csv.c_str(), result.status,
              result.k_fine_hz / 1e3);
  std::printf("band = %d\nfine = %d\nprop = %d\n", result.final.band, result.final.fine, result.final.prop);
  if (result.lock_cycle < 0) {
    std::fprintf(stderr, "sesdtc_model: the logic did not report lock by the end of the run\n");
    return 1;
  }
  std::printf("lock_cycles = %lld\n", (long long)result.lock_cycle);
  return 0;
}

int check_command(const Arguments &arguments) {
  check_options(arguments, {"params"});
  Params params = load(arguments);
  Preset preset = preset_for(params, params.fcw, 1.0, 14);
  std::printf("# corner %s: %zu bands, %zu DTC codes, noise %s, preset band %d fine %d prop %d K %.3f\n",
              params.corner.c_str(), params.dco_points.size(), params.dtc_delay.size(),
              params.has_noise ? "given" : "not given", preset.band, preset.fine, preset.prop, preset.k_codes);
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  try {
    Arguments arguments = parse(argc, argv);
    if (arguments.command == "report") return report_command(arguments);
    if (arguments.command == "step") return step_command(arguments);
    if (arguments.command == "cold") return cold_command(arguments);
    if (arguments.command == "check") return check_command(arguments);
    throw std::invalid_argument("unknown command " + arguments.command);
  } catch (const std::invalid_argument &error) {
    std::fprintf(stderr, "sesdtc_model: %s\n%s", error.what(), kUsage);
    return 2;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "sesdtc_model: %s\n", error.what());
    return 1;
  }
}
