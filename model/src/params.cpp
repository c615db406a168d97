// Parameter file reader
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "sesdtc_model.h"

namespace sesdtc {

namespace {

std::string where(const std::string &source, int line) {
  return source + ":" + std::to_string(line) + ": ";
}

double to_number(const std::string &word, const std::string &context) {
  if (word.empty()) throw ParamError(context + "missing number");
  const char *begin = word.c_str();
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw ParamError(context + "not a number: '" + word + "'");
  return value;
}

int to_integer(const std::string &word, const std::string &context) {
  double value = to_number(word, context);
  if (value != std::floor(value) || std::abs(value) > 1e9)
    throw ParamError(context + "not an integer: '" + word + "'");
  return static_cast<int>(value);
}

const std::set<std::string> kScalarKeys = {
    "corner", "wire_cap", "max_step_s", "fcw", "reference_hz", "dco_band",
    "dco_prop_step_hz", "dco_skew_s", "dco_kvdd_hz_per_v", "dco_ktemp_hz_per_k",
    "sampler_offset_s", "sampler_noise_rms_s", "sampler_metastable_s",
    "dco_white_dbc_hz_1mhz", "dco_flicker_corner_hz", "dtc_noise_rms_s",
    "reference_floor_dbc_hz"};

// the step run of the loop bench has no drift to apply, so it may leave both out
const std::set<std::string> kDriftKeys = {"dco_kvdd_hz_per_v", "dco_ktemp_hz_per_k"};

const std::set<std::string> kNoiseKeys = {
    "sampler_noise_rms_s", "sampler_metastable_s", "dco_white_dbc_hz_1mhz",
    "dco_flicker_corner_hz", "dtc_noise_rms_s"};

}  // namespace

double parse_fcw(const std::string &text) {
  std::string context = "fcw '" + text + "': ";
  size_t plus = text.find('+');
  if (plus == std::string::npos) return to_number(text, context);
  size_t slash = text.find('/', plus);
  if (slash == std::string::npos) throw ParamError(context + "expected A+B/C");
  double whole = to_number(text.substr(0, plus), context);
  double numerator = to_number(text.substr(plus + 1, slash - plus - 1), context);
  double denominator = to_number(text.substr(slash + 1), context);
  if (denominator == 0) throw ParamError(context + "zero denominator");
  return whole + numerator / denominator;
}

Params parse_params(const std::string &text, const std::string &source) {
  Params params;
  std::set<std::string> seen;
  std::istringstream input(text);
  std::string line;
  int number = 0;

  while (std::getline(input, line)) {
    number++;
    size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    if (fields.empty()) continue;

    std::string context = where(source, number);
    const std::string &key = fields[0];

    // tables
    if (key == "dco_point") {
      if (fields.size() != 4) throw ParamError(context + "dco_point takes BAND FINE HZ");
      int band = to_integer(fields[1], context);
      int fine = to_integer(fields[2], context);
      double hz = to_number(fields[3], context);
      if (hz <= 0) throw ParamError(context + "dco_point frequency must be positive");
      if (fine < 0 || fine >= kFineCodes) throw ParamError(context + "dco_point fine code outside the bank");
      params.dco_points[band].emplace_back(fine, hz);
      seen.insert(key);
      continue;
    }
    if (key == "dtc_delay") {
      if (fields.size() != 3) throw ParamError(context + "dtc_delay takes CODE S");
      params.dtc_delay.emplace_back(to_integer(fields[1], context), to_number(fields[2], context));
      seen.insert(key);
      continue;
    }

    // one value a key
    if (!kScalarKeys.count(key)) throw ParamError(context + "unknown key '" + key + "'");
    if (seen.count(key)) throw ParamError(context + "key '" + key + "' given twice");
    if (fields.size() != 2) throw ParamError(context + "key '" + key + "' takes one value");
    seen.insert(key);
    const std::string &value = fields[1];

    if (key == "corner") params.corner = value;
    else if (key == "wire_cap") params.wire_cap = to_number(value, context);
    else if (key == "max_step_s") params.max_step_s = to_number(value, context);
    else if (key == "fcw") params.fcw = parse_fcw(value);
    else if (key == "reference_hz") params.reference_hz = to_number(value, context);
    else if (key == "dco_band") params.dco_band = to_integer(value, context);
    else if (key == "dco_prop_step_hz") params.dco_prop_step_hz = to_number(value, context);
    else if (key == "dco_skew_s") params.dco_skew_s = to_number(value, context);
    else if (key == "dco_kvdd_hz_per_v") params.dco_kvdd_hz_per_v = to_number(value, context);
    else if (key == "dco_ktemp_hz_per_k") params.dco_ktemp_hz_per_k = to_number(value, context);
    else if (key == "sampler_offset_s") params.sampler_offset_s = to_number(value, context);
    else if (key == "sampler_noise_rms_s") params.sampler_noise_rms_s = to_number(value, context);
    else if (key == "sampler_metastable_s") params.sampler_metastable_s = to_number(value, context);
    else if (key == "dco_white_dbc_hz_1mhz") params.dco_white_dbc_hz_1mhz = to_number(value, context);
    else if (key == "dco_flicker_corner_hz") params.dco_flicker_corner_hz = to_number(value, context);
    else if (key == "dtc_noise_rms_s") params.dtc_noise_rms_s = to_number(value, context);
    else if (key == "reference_floor_dbc_hz") params.reference_floor_dbc_hz = to_number(value, context);
  }

  // every key is needed, the noise keys all or none
  std::vector<std::string> missing;
  size_t noise_given = 0;
  for (const auto &key : kNoiseKeys) noise_given += seen.count(key);
  params.has_noise = noise_given == kNoiseKeys.size();
  size_t drift_given = 0;
  for (const auto &key : kDriftKeys) drift_given += seen.count(key);
  params.has_drift = drift_given == kDriftKeys.size();
  for (const auto &key : kScalarKeys)
    if (!seen.count(key) && (noise_given > 0 || !kNoiseKeys.count(key)) && (drift_given > 0 || !kDriftKeys.count(key)))
      missing.push_back(key);
  for (const char *key : {"dco_point", "dtc_delay"})
    if (!seen.count(key)) missing.push_back(key);
  if (!missing.empty()) {
    std::string list;
    for (const auto &key : missing) list += (list.empty() ? "" : ", ") + key;
    throw ParamError(source + ": missing key(s): " + list);
  }

  // tables sorted, no repeats
  for (auto &[band, points] : params.dco_points) {
    std::sort(points.begin(), points.end());
    for (size_t i = 1; i < points.size(); i++)
      if (points[i].first == points[i - 1].first)
        throw ParamError(source + ": dco_point band " + std::to_string(band) + " fine " +
                         std::to_string(points[i].first) + " given twice");
    if (points.size() < 2)
      throw ParamError(source + ": band " + std::to_string(band) + " needs at least two dco_point lines");
    for (size_t i = 1; i < points.size(); i++)
      if (points[i].second <= points[i - 1].second)
        throw ParamError(source + ": band " + std::to_string(band) + " does not rise with the fine code at fine " +
                         std::to_string(points[i].first));
  }
  std::sort(params.dtc_delay.begin(), params.dtc_delay.end());
  for (size_t i = 1; i < params.dtc_delay.size(); i++)
    if (params.dtc_delay[i].first == params.dtc_delay[i - 1].first)
      throw ParamError(source + ": dtc_delay code " + std::to_string(params.dtc_delay[i].first) + " given twice");
  if (params.dtc_delay.size() < 2) throw ParamError(source + ": dtc_delay needs at least two codes");

  // values the model divides by or looks up
  if (params.reference_hz <= 0) throw ParamError(source + ": reference_hz must be positive");
  if (params.fcw <= 1) throw ParamError(source + ": fcw must be above 1");
  if (params.dco_prop_step_hz <= 0) throw ParamError(source + ": dco_prop_step_hz must be positive");
  if (!params.dco_points.count(params.dco_band))
    throw ParamError(source + ": dco_band " + std::to_string(params.dco_band) + " has no dco_point lines");
  for (double value : {params.sampler_noise_rms_s, params.sampler_metastable_s, params.dtc_noise_rms_s,
                       params.dco_flicker_corner_hz})
    if (value < 0) throw ParamError(source + ": a noise, window, corner or step is negative");
  return params;
}

void require_noise(const Params &params) {
  if (!params.has_noise) throw ParamError("the parameter file gives no noise, and this run needs it");
}

Params read_params(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw ParamError(path + ": cannot open");
  std::stringstream text;
  text << file.rdbuf();
  return parse_params(text.str(), path);
}

// Table lookups

namespace {

double interpolate(const std::vector<std::pair<int, double>> &table, double x) {
  size_t upper = 1;
  while (upper + 1 < table.size() && table[upper].first < x) upper++;
  const auto &[x0, y0] = table[upper - 1];
  const auto &[x1, y1] = table[upper];
  return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

const std::vector<std::pair<int, double>> &band_table(const Params &params, int band) {
  auto found = params.dco_points.find(band);
  if (found == params.dco_points.end())
    throw ParamError("band " + std::to_string(band) + " is not in the parameter file");
  return found->second;
}

}  // namespace

double Params::dco_frequency(int band, double fine) const {
  return interpolate(band_table(*this, band), fine);
}

double Params::fine_gain_hz(int band, double fine) const {
  return dco_frequency(band, fine + 0.5) - dco_frequency(band, fine - 0.5);
}

int Params::fine_for_frequency(int band, double hz) const {
  int best = 0;
  double best_error = 1e300;
  for (int fine = 0; fine < kFineCodes; fine++) {
    double error = std::abs(dco_frequency(band, fine) - hz);
    if (error < best_error) {
      best_error = error;
      best = fine;
    }
  }
  return best;
}

double Params::dtc_delay_s(double code) const {
  return interpolate(dtc_delay, code);
}

double Params::dtc_lsb_s(int last_code) const {
  double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (int code = 0; code <= last_code; code++) {
    double y = dtc_delay_s(code);
    n++;
    sx += code;
    sy += y;
    sxx += double(code) * code;
    sxy += code * y;
  }
  return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

}  // namespace sesdtc
