// Checks the value change dump of cosim_check.sp against a cycle model of sesdtc_cosim in preset mode
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"

namespace {

struct Params {
  long ctrl, fcw, band, fine, prop, k, mu_shift, rho, acq, kick, phase;
};

struct Outputs {
  int64_t code, fine, prop, pb, band, dco_en, lor, locked;

  bool operator==(const Outputs &other) const {
    return code == other.code && fine == other.fine && prop == other.prop && pb == other.pb &&
           band == other.band && dco_en == other.dco_en && lor == other.lor && locked == other.locked;
  }
  bool operator!=(const Outputs &other) const { return !(*this == other); }

  std::string text() const {
    char line[128];
    std::snprintf(line, sizeof line, "code %lld fine %lld prop %lld pb %lld band %lld dco_en %lld lor %lld locked %lld",
                  static_cast<long long>(code), static_cast<long long>(fine), static_cast<long long>(prop),
                  static_cast<long long>(pb), static_cast<long long>(band), static_cast<long long>(dco_en),
                  static_cast<long long>(lor), static_cast<long long>(locked));
    return line;
  }
};

// outputs as seen at a time, from every bit's last change
struct Dump {
  std::map<std::string, std::vector<std::pair<int64_t, int>>> history;

  int value(const std::string &node, int64_t time) const {
    auto found = history.find(node);
    if (found == history.end()) return -1;
    int value = -1;
    for (const auto &[when, bit] : found->second)
      if (when <= time) value = bit;
    return value;
  }

  // a port of width 1 is a single node without a bit number
  bool port(const std::string &name, int width, int64_t time, int64_t *word) const {
    *word = 0;
    for (int bit = 0; bit < width; bit++) {
      int value = this->value(width == 1 ? name : name + std::to_string(bit), time);
      if (value < 0) return false;
      *word |= static_cast<int64_t>(value) << bit;
    }
    return true;
  }

  bool outputs(int64_t time, Outputs *out) const {
    bool complete = port("code", 9, time, &out->code);
    complete &= port("fine", 14, time, &out->fine);
    complete &= port("prop", 7, time, &out->prop);
    complete &= port("pb", 1, time, &out->pb);
    complete &= port("band", 7, time, &out->band);
    complete &= port("dco_en", 1, time, &out->dco_en);
    complete &= port("lor", 1, time, &out->lor);
    complete &= port("locked", 1, time, &out->locked);
    return complete;
  }
};

bool read_dump(const char *path, Dump *dump) {
  std::ifstream file(path);
  if (!file) return false;
  std::map<std::string, std::string> names;
  std::string line;
  int64_t time = 0;  // $dumpvars comes before the first time mark
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string first;
    if (!(words >> first)) continue;
    if (first == "$var") {
      std::string type, width, id, name;
      words >> type >> width >> id >> name;
      names[id] = name;
    } else if (first[0] == '#') {
      time = std::stoll(first.substr(1));
    } else if (first[0] == '0' || first[0] == '1') {
      auto found = names.find(first.substr(1));
      if (found != names.end()) dump->history[found->second].push_back({time, first[0] - '0'});
    }
  }
  return !names.empty() && time > 0;
}

bool parse(const char *text, long *value) {
  char *end = nullptr;
  *value = std::strtol(text, &end, 10);
  return end != text && *end == '\0';
}

int dtc_code(int64_t k_round, int64_t r_r) {
  int64_t code = (k_round * (1024 - (r_r & 1023)) + (1 << 19)) >> 20;
  return code > 511 ? 511 : static_cast<int>(code);
}

// sesdtc_cosim in preset mode, one falling ckr edge at a time: two
// synchroniser edges, the edge that loads the presets and enters TRACK, the
// alignment edge, then bang-bang tracking with the LMS
struct Model {
  Params p;
  int sync = 0;
  bool started = false, aligned = false, locked = false;
  int64_t r_r, acc, k;
  int offset = 0, pb = 0, code, slips = 0;

  explicit Model(const Params &params) : p(params) { reset(); }

  void reset() {
    sync = 0;
    started = false;
    aligned = false;
    locked = false;
    r_r = p.phase & 0xFFFF;
    acc = p.fine << 8;
    k = p.k << 16;
    pb = 0;
    code = dtc_code(p.k, r_r);
  }

  int64_t k_round() const {
    int64_t rounded = (k >> 16) + ((k >> 15) & 1);
    return rounded > 0x7FFFF ? 0x7FFFF : rounded;
  }

  void edge(int rst_n, int early, int cnt) {
    if (!rst_n) return reset();
    if (sync >= 2) {
      int integer = static_cast<int>(r_r >> 10);
      int64_t gain = k_round();
      if (!started) {
        started = true;
        locked = true;
        acc = p.fine << 8;
        k = p.k << 16;
      } else if (!aligned) {
        offset = (integer - cnt) & 63;
        aligned = true;
      } else {
        int error = (integer - cnt - offset) & 63;
        slips += error != 0;
        acc += early ? -p.rho : p.rho;
        acc = std::min<int64_t>(std::max<int64_t>(acc, 0), 0x3FFFFF);
        pb = !early;
        if (p.ctrl & 2) {
          int64_t step = (512 - (r_r & 1023)) << (16 - p.mu_shift);
          k = std::min<int64_t>(std::max<int64_t>(early ? k - step : k + step, 0), 0x7FFFFFFFFLL);
        }
      }
      r_r = (r_r + p.fcw) & 0xFFFF;
      code = dtc_code(gain, r_r);
    }
    sync = std::min(sync + 1, 2);
  }

  Outputs outputs() const { return {code, acc >> 8, p.prop, pb, p.band, p.ctrl & 1, 0, locked}; }
};

}  // namespace

int main(int argc, char **argv) {
  const char *usage =
      "usage: cosim_check DUMP CTRL FCW BAND FINE PROP K MU RHO ACQ KICK PHASE (the *_RESET parameters)\n";
  long values[11];
  bool ok = argc == 13;
  for (int i = 0; ok && i < 11; i++) ok = parse(argv[i + 2], &values[i]);
  if (!ok) {
    std::fputs(usage, stderr);
    return 2;
  }
  Params p{values[0], values[1], values[2], values[3], values[4], values[5],
           values[6], values[7], values[8], values[9], values[10]};
  if (!(p.ctrl & 8) || p.mu_shift < 12 || p.mu_shift > 16) {
    check::report(false, "parameters", "the cycle model covers the preset start with MU_RESET 12 to 16 only");
    return check::finish("cosim_check");
  }

  Dump dump;
  if (!read_dump(argv[1], &dump)) {
    check::report(false, "dump", "%s is missing or empty", argv[1]);
    return check::finish("cosim_check");
  }

  // falling ckr edges as seen at the d_cosim input
  std::vector<int64_t> edges;
  for (const auto &[when, bit] : dump.history["dckr"])
    if (bit == 0 && when > 0) edges.push_back(when);
  check::report(edges.size() >= 20, "ckr", "%zu falling edges in the dump", edges.size());

  // presets before the first edge, every bit of every port
  Model model(p);
  Outputs seen{};
  bool complete = dump.outputs(edges.empty() ? 0 : edges.front() - 1000000, &seen);
  check::report(complete && seen == model.outputs(), "preset", "%s during reset (expected %s)%s",
                seen.text().c_str(), model.outputs().text().c_str(), complete ? "" : ", bits missing");

  // after every edge, settled within 50 ps and then steady until the next
  const int64_t settle = 50000;
  int mismatches = 0, late = 0, changes = 0, missing = 0;
  Outputs previous = model.outputs();
  for (size_t i = 0; i < edges.size(); i++) {
    int64_t before = edges[i] - 1;
    int cnt = 0;
    for (int bit = 0; bit < 6; bit++) {
      int value = dump.value("dc" + std::to_string(bit), before);
      missing += value < 0;
      cnt |= (value & 1) << bit;
    }
    model.edge(dump.value("drst", before), dump.value("dq", before), cnt);
    Outputs expected = model.outputs();
    if (expected != previous) changes++;
    previous = expected;
    int64_t end = i + 1 < edges.size() ? edges[i + 1] - 1 : edges[i] + 3000000;
    for (int64_t time : {edges[i] + settle, end}) {
      bool whole = dump.outputs(time, &seen);
      if (!whole || seen != expected) {
        (time == end ? late : mismatches)++;
        if (mismatches + late <= 4)
          std::printf("edge %zu at %.3f ns: %s, expected %s at %.3f ns\n", i, edges[i] * 1e-6,
                      seen.text().c_str(), expected.text().c_str(), time * 1e-6);
      }
    }
  }
  check::report(mismatches == 0 && changes >= 15, "edges",
                "%zu edges, outputs changed on %d, %d wrong 50 ps after the edge", edges.size(), changes,
                mismatches);
  check::report(late == 0, "steady", "%d edges with outputs moving before the next falling edge", late);
  check::report(model.slips == 0 && missing == 0, "integer error",
                "e_I nonzero on %d edges of the deck's counter, %d counter bits missing from the dump", model.slips,
                missing);

  // out_en low in reset, then high from the ckv8 edges after lock to the end
  int64_t out_en = 0, rise = -1;
  bool low_in_reset = dump.value("out_en", edges.empty() ? 0 : edges.front() - 1000000) == 0;
  for (const auto &[when, bit] : dump.history["out_en"])
    if (bit == 1 && rise < 0) rise = when;
  out_en = dump.value("out_en", edges.empty() ? 0 : edges.back());
  int changes_after = 0;
  for (const auto &[when, bit] : dump.history["out_en"]) changes_after += when > rise && rise >= 0;
  check::report(low_in_reset && rise > 0 && rise < 40000000 && out_en == 1 && changes_after == 0, "out_en",
                "low in reset %d, rises at %.3f ns and stays high to the end", low_in_reset, rise * 1e-6);
  return check::finish("cosim_check");
}
