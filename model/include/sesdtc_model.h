// Event-driven loop model of sesdtc around the Verilated logic top.
#pragma once

#include <complex>
#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace sesdtc {

// Fine bank of the DCO
constexpr int kFineCodes = 1 << 14;
constexpr int kFineCentre = kFineCodes / 2;

// Parameter file

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Params {
  std::string corner;
  double wire_cap = 0;
  double max_step_s = 0;
  double fcw = 0;
  double reference_hz = 0;
  int dco_band = 0;
  std::map<int, std::vector<std::pair<int, double>>> dco_points;  // band -> (fine, Hz), sorted
  double dco_prop_step_hz = 0;
  double dco_skew_s = 0;
  double dco_kvdd_hz_per_v = 0;
  double dco_ktemp_hz_per_k = 0;
  std::vector<std::pair<int, double>> dtc_delay;  // (code, s), sorted
  double sampler_offset_s = 0;
  double sampler_noise_rms_s = 0;
  double sampler_metastable_s = 0;
  double dco_white_dbc_hz_1mhz = 0;
  double dco_flicker_corner_hz = 0;
  double dtc_noise_rms_s = 0;
  double reference_floor_dbc_hz = 0;
  bool has_noise = false;  // every noise key given
  bool has_drift = false;  // both supply and temperature sensitivities given

  // DCO frequency at prop 0, linear in fine between listed points
  double dco_frequency(int band, double fine) const;
  double fine_gain_hz(int band, double fine) const;
  int fine_for_frequency(int band, double hz) const;

  // DTC delay, linear between listed codes
  double dtc_delay_s(double code) const;
  double dtc_lsb_s(int last_code) const;  // least-squares slope over codes 0..last_code
};

// A file may leave out all the noise keys (for runs without noise), but
// not some of them. Every other key is needed.
Params read_params(const std::string &path);
void require_noise(const Params &params);
Params parse_params(const std::string &text, const std::string &source);
double parse_fcw(const std::string &text);  // "21.00390625" or "21+1/256"

// Seeded noise

class Random {
 public:
  explicit Random(uint64_t seed);
  uint64_t next();
  double uniform();   // [0, 1)
  double gaussian();  // zero mean, unit variance
 private:
  uint64_t state_[4];
  bool spare_valid_ = false;
  double spare_ = 0;
};

uint64_t stream_seed(uint64_t seed, uint64_t stream);

// One-sided PSD level / f from first-order filtered white sources, two
// poles a decade between f_low and f_high, sampled at sample_rate.
class FlickerSource {
 public:
  FlickerSource(double level, double sample_rate, double f_low, double f_high, uint64_t seed);
  double next();
 private:
  Random random_;
  std::vector<double> pole_, gain_, state_;
};

// Spectra. Phase sequences are in radians, one sample a reference period.

void fft(std::vector<std::complex<double>> &data);  // in place, size a power of two

struct Tone {
  double frequency_hz = 0;
  double amplitude = 0;  // peak, same unit as the input
};

// Amplitude of the largest tone near each candidate frequency, Blackman-Harris
// window, power summed over the bins the window spreads a tone into.
Tone measure_tone(const std::vector<double> &samples, double sample_rate, double frequency_hz);
// Largest of the tones at multiples of spacing_hz below sample_rate / 2.
Tone largest_tone(const std::vector<double> &samples, double sample_rate, double spacing_hz);
double spur_dbc(double phase_peak_rad);

struct Spectrum {
  std::vector<double> frequency_hz;
  std::vector<double> psd;  // one-sided, unit^2/Hz
};

Spectrum welch(const std::vector<double> &samples, double sample_rate, int segment);
// Replace the bins around multiples of spacing_hz by the median of their neighbours.
Spectrum remove_tones(const Spectrum &spectrum, double spacing_hz, int half_width_bins);
double integrate(const Spectrum &spectrum, double f_low, double f_high);
double jitter_s(const Spectrum &phase_psd, double carrier_hz, double f_low, double f_high);

// Linearised loop in the reference-rate z-domain. The timing error e is
// pushed by frequency: e[k+1] - e[k] = -T_V T_R (a df[k] + (1 - a) df[k-1]),
// where a is the share of the next reference period after the update.
struct LinearLoop {
  double reference_hz = 250e6;
  double dco_hz = 5.5e9;
  double kbb = 0;           // decision per second of timing error
  double kp_hz = 0;         // frequency step of one decision, proportional
  double ki_hz = 0;         // frequency step of one decision, integral
  double update_share = 1;  // a

  std::complex<double> open_loop(double f) const;
  std::complex<double> closed_loop(double f) const;  // reference to DCO timing
  std::complex<double> error(double f) const;        // DCO noise to output, 1 / (1 + G)
  double bandwidth_hz() const;
};

// sqrt(2/pi) / sigma for a sharp decision. Decisions that are a coin toss
// within half a window w of the offset scale it by exp(-w^2 / (2 sigma^2)).
double sampler_gain(double sigma_s, double metastable_window_s = 0);

// Register map of the logic top

namespace reg {
constexpr uint32_t kCtrl = 0x00;
constexpr uint32_t kFcw = 0x04;
constexpr uint32_t kBand = 0x08;
constexpr uint32_t kFine = 0x0C;
constexpr uint32_t kProp = 0x10;
constexpr uint32_t kDtcK = 0x14;
constexpr uint32_t kMu = 0x18;
constexpr uint32_t kRho = 0x1C;
constexpr uint32_t kAcq = 0x20;
constexpr uint32_t kKick = 0x24;
constexpr uint32_t kStatus = 0x28;
constexpr uint32_t kKFine = 0x30;  // snapshot of the measured K_fine, f_R / 2^27 an LSB
constexpr uint32_t kKUsed = 0x34;  // snapshot of the K in use, 9.10
constexpr uint32_t kBandwidth = 0x40;  // snapshot of the trim: active, gain estimate and scale, 8 fraction bits
constexpr uint32_t kDcoEn = 1u << 0;
constexpr uint32_t kLmsEn = 1u << 1;
constexpr uint32_t kOutEn = 1u << 2;
constexpr uint32_t kPreset = 1u << 3;
constexpr uint32_t kTrimFreeze = 1u << 4;
constexpr uint32_t kDetour = 1u << 5;           // calibrate at FCW + 1/8 near a whole FCW
constexpr uint32_t kCalibrated = 1u << 30;      // BANDWIDTH
constexpr uint32_t kInDetour = 1u << 29;        // BANDWIDTH
constexpr uint32_t kGearShift = 20;     // ACQ field of the acquisition gear, 2 bits
constexpr uint32_t kGearMask = 3u << kGearShift;
constexpr uint32_t kGearEngaged = 1u << 3;  // STATUS
}  // namespace reg

// Event-driven loop

struct NoiseSources {
  bool dco = true;
  bool dtc = true;
  bool sampler = true;
  bool reference = true;
  bool any() const { return dco || dtc || sampler || reference; }
  static NoiseSources none() { return {false, false, false, false}; }
};

struct LogicOutputs {
  bool dco_en = false;
  int band = 0;
  int fine = 0;
  int prop = 0;
  bool pb = false;
  int code = 0;
  bool out_en = false;
  bool lor = false;
  bool locked = false;
};

// One reference cycle, from its FREF edge to the next
struct CycleRecord {
  int64_t cycle = 0;
  bool reference_edge = false;
  double t_fref = 0;          // FREF rising edge
  double t_fref_d = 0;        // DTC output edge
  double timing_error = 0;    // e = t_ckv - t_fref_d, nearest DCO edge, s
  double sampler_input = 0;   // e plus sampler noise, s
  double phase_error = 0;     // DCO phase against the ideal FCW ramp at k T_R, rad
  bool q = false;
  int cnt = 0;
  LogicOutputs logic;         // after this cycle's falling ckr edge, or at its end without one
  double dco_hz = 0;          // DCO frequency after that edge, noise excluded
  bool unlisted_band = false; // the DCO ran on a band the file does not list
};

struct LoopOptions {
  uint64_t seed = 1;
  bool preset_start = true;  // logic leaves reset in preset mode
  NoiseSources noise;
  double start_phase_cycles = 0;  // DCO phase at t = 0
  bool reset_on_table_band = false;  // reset cycles run on the band of dco_band's table nearest the logic's
};

class Loop {
 public:
  Loop(const Params &params, const LoopOptions &options);
  ~Loop();
  Loop(const Loop &) = delete;
  Loop &operator=(const Loop &) = delete;

  // host side, pclk runs only during an access
  void write_register(uint32_t address, uint32_t value);
  uint32_t read_register(uint32_t address);
  void set_reset(bool asserted);

  // reference: running or stopped, phase step from the next edge on
  void set_reference_running(bool running);
  void add_reference_step(double seconds);
  void set_drift(double supply_v, double temperature_k);  // DCO shift by kvdd and ktemp
  void add_dco_offset(double hz);                          // a frequency step of the DCO
  void set_table_scale(double factor);                     // every band, fine and prop frequency times factor
  void set_dtc_delay_table(const std::vector<std::pair<int, double>> &table);

  // advance by whole reference periods
  void run(int64_t cycles);
  void set_observer(std::function<void(const CycleRecord &)> observer);

  double time() const;
  double dco_phase() const;  // cycles
  double dco_frequency() const;
  int64_t cycle() const;
  LogicOutputs outputs() const;
  uint32_t fcw_word() const;  // the FCW the model writes, 5.10

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

// Scenarios

struct Preset {
  double fcw = 0;
  int band = 0;
  int fine = 0;
  int prop = 0;
  double k_codes = 0;   // exact DTC gain, T_V / LSB
  uint32_t k_word = 0;  // 9.10 as written
  int mu_shift = 14;
  int gear = -1;        // acquisition gear shift written to ACQ, -1 keeps the reset value
};

// Kick of one decision, alpha K_fine, that the logic aims at: 78 kHz at K FCW
// = 4438 (T_R over the DTC's LSB), in inverse proportion to K FCW, fitted on
// the model at the three corners and FCW 20, 22, 24 and 21+1/256.
constexpr double kKickHz = 78e3;
constexpr double kKickKFcw = 4438;
inline double kick_aim_hz(double k_fcw) { return kKickHz * kKickKFcw / k_fcw; }

// Codes that start the loop in lock at fcw; k_scale multiplies the DTC gain.
Preset preset_for(const Params &params, double fcw, double k_scale, int mu_shift);
// Reset, write the preset codes with the preset bit, then release the reference.
void start_in_preset(Loop &loop, const Preset &preset);

// First cycle, counted from the first reference edge after reset, whose DTC
// code and DCO codes all come from the preset registers. The preset codes
// hold through two falling ckr edges and the third aligns R_R, but the code
// computed on that edge still uses K_RESET, because the LMS loads the DTC_K
// register on the same edge. So cycle 3 carries a stale code and cycle 4 is
// the first one the model places the start error on.
constexpr int kPresetCycle = 2;      // first falling ckr edge whose codes are the preset ones
constexpr int kFirstTrackCycle = 4;

struct NoiseReport {
  double f_hz = 0;
  double total = 0;  // simulated, rad^2/Hz one-sided
  double dco = 0, dtc = 0, sampler = 0, reference = 0, bang_bang = 0;  // linear model
};

struct Report {
  double fcw = 0;
  double k_true = 0;
  double k_start = 0;
  double k_end = 0;
  double spur_dbc = 0;
  double spur_hz = 0;
  double jitter_ps = 0;        // random, tones removed
  double jitter_total_ps = 0;  // tones included
  double sigma_e_ps = 0;
  double mean_e_ps = 0;
  double bw_mhz = 0;
  double bw_window_mhz = 0;    // with the gain lowered by the metastable window
  double kp_hz = 0;
  double ki_hz = 0;
  double kbb = 0;
  double peaking_db = 0;
  LinearLoop linear;  // at the measured sigma_e
  int prop = 0;
  double prop_mean = 0;        // the DCO's prop code averaged while measured, the trim's perturbation included
  int rho = 0;
  double trim_scale = 1;       // the trim's g and its last estimate of G against its target
  double trim_estimate = 0;
  bool trim_active = false;
  double trim_depth = 0;       // mean |perturbation| of the prop code while measured
  double bw_estimate_mhz = 0;  // linear loop at the gain the trim's estimator gives over the measured cycles
  bool locked = false;         // the logic's own flag, every measured cycle
  double phase_span_rad = 0;   // peak to peak DCO phase error while measured
  int64_t converge_cycles = 0;
  int64_t measure_cycles = 0;
  std::vector<NoiseReport> noise;
};

struct ReportOptions {
  uint64_t seed = 1;
  NoiseSources noise;
  double fcw = 21.0 + 1.0 / 256;
  double k_scale = 1.05;
  int fast_mu_shift = 12;
  int64_t fast_cycles = 4000000;  // calibration time, set near a whole FCW
  int64_t settle_cycles = 40000;
  int log2_measure = 17;
  int welch_segment = 16384;
  int prop = -1;  // preset prop code in place of the kick's aim, -1 keeps the aim
  bool trim = true;  // false freezes the bandwidth trim (CTRL bit 4)
  std::function<void(const std::string &)> log;
};

Report run_report(const Params &params, const ReportOptions &options);

struct StepOptions {
  uint64_t seed = 1;
  NoiseSources noise = NoiseSources::none();
  double fcw = 22.125;
  double start_error_s = 5e-12;
  double step_s = 4e-12;          // reference phase step, later for positive
  double frequency_step_hz = 0;   // DCO frequency step at the same cycle
  int64_t step_at = 200;  // cycle from the first reference edge
  int64_t cycles = 300;
  double settle_band_s = 1e-12;
  double start_band_s = 5e-12;  // settling from the start error
  int gear = -1;                // acquisition gear shift, -1 keeps the logic's reset value
  // codes of a given start in place of preset_for's, -1 keeps preset_for's
  int band = -1;
  int fine = -1;
  int prop = -1;
  int64_t k_word = -1;
};

struct StepResult {
  std::vector<double> timing_error;  // every cycle from the first reference edge, s
  std::vector<CycleRecord> records;  // the same cycles
  double offset_s = 0;               // mean error over the 32 cycles before the step
  int64_t settle_cycles = -1;        // after the step, -1 if never
  int64_t start_settle_cycles = -1;  // from the first tracked cycle to within start_band_s of offset_s
};

StepResult run_step(const Params &params, const StepOptions &options);
int64_t settle_cycles(const std::vector<double> &error, int64_t from, double target, double band);

// Start from reset with band search (the logic's own reset values), FCW and
// DTC_K written at time zero.
struct ColdStartOptions {
  uint64_t seed = 1;
  NoiseSources noise;
  double fcw = 21.0 + 1.0 / 256;
  double k_scale = 1.0;  // DTC_K against T_V / LSB
  int64_t cycles = 12000;
  bool detour = false;     // CTRL bit 5 written after reset
  int64_t trace_every = 0; // registers read back every so many cycles, 0 for none
};

struct ColdStartTrace {
  int64_t cycle = 0;
  int state = 0;
  bool detour = false, calibrated = false, locked = false, out_en = false;
  double k = 0;
  int band = 0, prop = 0;
  double trim_scale = 1;
};

struct ColdStartResult {
  int64_t lock_cycle = -1;  // from here on the logic reports lock to the end, -1 if never
  LogicOutputs final;
  uint32_t status = 0;      // STATUS register at the end
  double k_fine_hz = 0;     // the logic's measured K_fine, read back
  std::vector<CycleRecord> records;
  std::vector<ColdStartTrace> trace;
};

ColdStartResult run_cold_start(const Params &params, const ColdStartOptions &options);

// Rho of the logic's integral path in 1/256 fine LSB, as the model uses it.
int integral_rho(Loop &loop);

}  // namespace sesdtc
