// Event-driven loop around the Verilated logic top
#include <cmath>
#include <queue>

#include "Vsesdtc_logic.h"
#include "Vsesdtc_logic_preset.h"
#include "sesdtc_model.h"
#include "verilated.h"

namespace sesdtc {

namespace {

constexpr double kPclkPeriod = 10e-9;

enum class Event { CycleStart, FrefRise, FrefFall, FrefDelayed, CkrFall, Tick };

struct Scheduled {
  double time;
  uint64_t order;
  Event event;
  uint64_t tag;
  bool operator>(const Scheduled &other) const {
    return time != other.time ? time > other.time : order > other.order;
  }
};

// noise streams, fixed so that switching one source leaves the others alone
enum Stream : uint64_t { kDcoWhite = 1, kDcoFlicker, kDtc, kSampler, kReference, kMetastable };

double dbc_to_linear(double dbc) { return std::pow(10.0, dbc / 10); }

// The logic top, verilated twice: with its own reset values, and with the
// preset bit set at reset, because the preset bit only acts at the first
// edge after reset, before a register write could reach the loop.
struct Logic {
  virtual ~Logic() = default;
  virtual void eval() = 0;
  virtual void final() = 0;
  CData *rst_n, *fref, *ckr, *q, *cnt, *ckv8, *pclk, *psel, *penable, *pwrite, *paddr;
  IData *pwdata, *prdata;
  CData *pready, *pslverr, *dco_en, *band, *prop, *pb, *out_en, *lor, *locked;
  SData *fine, *code;
};

template <class Top>
struct VerilatedLogic : Logic {
  VerilatedContext context;
  Top top{&context};
  VerilatedLogic() {
    rst_n = &top.rst_n;
    fref = &top.fref;
    ckr = &top.ckr;
    q = &top.q;
    cnt = &top.cnt;
    ckv8 = &top.ckv8;
    pclk = &top.pclk;
    psel = &top.psel;
    penable = &top.penable;
    pwrite = &top.pwrite;
    paddr = &top.paddr;
    pwdata = &top.pwdata;
    prdata = &top.prdata;
    pready = &top.pready;
    pslverr = &top.pslverr;
    dco_en = &top.dco_en;
    band = &top.band;
    fine = &top.fine;
    prop = &top.prop;
    pb = &top.pb;
    code = &top.code;
    out_en = &top.out_en;
    lor = &top.lor;
    locked = &top.locked;
  }
  void eval() override { top.eval(); }
  void final() override { top.final(); }
};

std::unique_ptr<Logic> make_logic(bool preset) {
  if (preset) return std::make_unique<VerilatedLogic<Vsesdtc_logic_preset>>();
  return std::make_unique<VerilatedLogic<Vsesdtc_logic>>();
}

}  // namespace

struct Loop::Impl {
  Params params;
  LoopOptions options;
  std::unique_ptr<Logic> logic;

  double reference_period;
  double ideal_fcw = 0;

  // The DCO phase is linear in time between frequency changes, so every
  // DCO-derived edge (ckv8, ckr, the edge nearest fref_d) is solved from the
  // phase, and one earlier segment is kept for an edge just before a change.
  struct Segment {
    double time, phase, frequency;
  };
  Segment segment{0, 0, 0};
  Segment previous{0, 0, 0};
  double static_hz = 0;
  bool unlisted_band = false;
  double noise_hz = 0;
  double drift_hz = 0;
  double offset_hz = 0;
  double table_scale = 1;
  bool reset_codes = true;  // the logic still drives its reset codes

  // reference
  bool reference_running = true;
  double reference_offset = 0;
  bool reference_pending = false;  // this cycle's FREF edge is scheduled and not yet seen
  double reference_edge = 0;
  uint64_t reference_tag = 0;

  // events
  std::priority_queue<Scheduled, std::vector<Scheduled>, std::greater<Scheduled>> queue;
  uint64_t order = 0;
  double now = 0;
  int64_t cycle = 0;  // cycle in progress
  bool ckr_pending = false;
  double ckr_phase = 0;
  double ckv8_phase = 4;
  bool ckv8_level = false;

  // noise
  Random dco_white, dtc_random, sampler_random, reference_random, metastable_random;
  std::unique_ptr<FlickerSource> flicker;
  double white_sigma_hz = 0, dtc_sigma = 0, sampler_sigma = 0, reference_sigma = 0;

  CycleRecord record;
  std::function<void(const CycleRecord &)> observer;

  Impl(const Params &p, const LoopOptions &o)
      : params(p),
        options(o),
        reference_period(1 / p.reference_hz),
        dco_white(stream_seed(o.seed, kDcoWhite)),
        dtc_random(stream_seed(o.seed, kDtc)),
        sampler_random(stream_seed(o.seed, kSampler)),
        reference_random(stream_seed(o.seed, kReference)),
        metastable_random(stream_seed(o.seed, kMetastable)) {
    logic = make_logic(o.preset_start);

    // white FM gives L(f) = S_f / (2 f^2), so S_f = 2 L(1 MHz) (1 MHz)^2,
    // held for one reference period; flicker FM meets it at the corner
    double white_psd = 2 * dbc_to_linear(p.dco_white_dbc_hz_1mhz) * 1e12;
    if (o.noise.dco) {
      white_sigma_hz = std::sqrt(white_psd * p.reference_hz / 2);
      if (p.dco_flicker_corner_hz > 0)
        flicker = std::make_unique<FlickerSource>(white_psd * p.dco_flicker_corner_hz, p.reference_hz, 100.0,
                                                  p.reference_hz / 4, stream_seed(o.seed, kDcoFlicker));
    }
    if (o.noise.dtc) dtc_sigma = p.dtc_noise_rms_s;
    if (o.noise.sampler) sampler_sigma = p.sampler_noise_rms_s;

    // white phase floor over the reference Nyquist band, as edge jitter
    if (o.noise.reference)
      reference_sigma = std::sqrt(dbc_to_linear(p.reference_floor_dbc_hz) * p.reference_hz) /
                        (2 * M_PI * p.reference_hz);

    segment.phase = previous.phase = o.start_phase_cycles;
    *logic->rst_n = 0;
    *logic->fref = 0;
    *logic->ckr = 0;
    *logic->q = 0;
    *logic->cnt = 0;
    *logic->ckv8 = 0;
    *logic->pclk = 0;
    *logic->psel = 0;
    *logic->penable = 0;
    *logic->pwrite = 0;
    *logic->paddr = 0;
    *logic->pwdata = 0;
    logic->eval();
    update_dco();
    start_cycle();
    schedule(0, Event::CycleStart);
  }

  ~Impl() { logic->final(); }

  void schedule(double time, Event event, uint64_t tag = 0) { queue.push({time, order++, event, tag}); }

  // DCO phase and edges

  double phase_at(double time) const {
    return segment.phase + segment.frequency * (time - segment.time);
  }

  // time at which the DCO passes a phase, looking one segment back if needed
  double time_of_phase(double phase) const {
    if (phase >= segment.phase || previous.frequency <= 0) {
      if (segment.frequency <= 0) return INFINITY;
      return segment.time + (phase - segment.phase) / segment.frequency;
    }
    return segment.time - (segment.phase - phase) / previous.frequency;
  }

  void set_frequency(double frequency) {
    if (frequency == segment.frequency) return;
    double phase = phase_at(now);
    previous = segment;
    segment = {now, phase, frequency};
  }

  // A band missing from the file runs at the nearest listed band, and every
  // cycle that sees one says so, because the reset values of the logic can
  // hold a band the corner's table does not list until the preset arrives.
  int nearest_band(int band) const {
    int best = params.dco_points.begin()->first;
    for (const auto &[listed, points] : params.dco_points)
      if (std::abs(listed - band) < std::abs(best - band)) best = listed;
    return best;
  }

  // The bands of dco_band's own table, where the file was measured
  int table_band(int band) const {
    int best = params.dco_band;
    for (int listed : {params.dco_band - 1, params.dco_band + 1})
      if (params.dco_points.count(listed) && std::abs(listed - band) < std::abs(best - band)) best = listed;
    return best;
  }

  void update_dco() {
    if (!*logic->dco_en) {
      static_hz = 0;
      set_frequency(0);
      return;
    }
    int band = *logic->band;
    unlisted_band = !params.dco_points.count(band);
    // The reset cycles of a report run stay on the table of dco_band whatever else the file
    // lists, so that bands added for other FCWs leave its start, and its figures, as they were.
    if (options.reset_on_table_band && reset_codes) band = table_band(band);
    else if (unlisted_band) band = nearest_band(band);
    // pb switches the selected proportional cells on, so the kick is one-sided like the bank's own
    static_hz = table_scale * (params.dco_frequency(band, *logic->fine) +
                               (*logic->pb ? 2 * *logic->prop * params.dco_prop_step_hz : 0)) +
                drift_hz + offset_hz;
    set_frequency(static_hz + noise_hz);
  }

  void evaluate() {
    logic->eval();
    update_dco();
  }

  // A cycle opens at the tick a tenth of a period before its ideal edge, so
  // that a reference edge moved early by a step or by jitter is still ahead.
  void start_cycle() {
    double ideal = cycle * reference_period;
    record = CycleRecord{};
    record.cycle = cycle;
    if (reference_running) {
      double edge = ideal + reference_offset + reference_sigma * reference_random.gaussian();
      if (edge < now) {
        if (cycle > 0) throw std::runtime_error("reference edge moved more than a tenth of a period early");
        edge = now;
      }
      schedule_reference(edge);
    }
    schedule(ideal + 0.9 * reference_period, Event::Tick);
  }

  void schedule_reference(double edge) {
    reference_pending = true;
    reference_edge = edge;
    schedule(edge, Event::FrefRise, ++reference_tag);
  }

  // A step moves the edge of the open cycle too, if it has not come yet.
  void add_step(double seconds) {
    reference_offset += seconds;
    if (reference_pending) schedule_reference(std::max(reference_edge + seconds, now));
  }

  // one event

  void handle(const Scheduled &item) {
    switch (item.event) {
      case Event::CycleStart:
        record.phase_error =
            2 * M_PI * (phase_at(now) - options.start_phase_cycles - ideal_fcw * cycle);
        schedule(now + reference_period, Event::CycleStart);
        break;
      case Event::FrefRise: {
        if (item.tag != reference_tag) break;
        reference_pending = false;
        schedule(now + reference_period / 2, Event::FrefFall);
        record.unlisted_band |= unlisted_band;
        *logic->fref = 1;
        evaluate();
        record.reference_edge = true;
        record.t_fref = now;
        double delay = params.dtc_delay_s(*logic->code) + dtc_sigma * dtc_random.gaussian();
        schedule(now + std::max(delay, 0.0), Event::FrefDelayed);
        break;
      }
      case Event::FrefFall:
        *logic->fref = 0;
        evaluate();
        break;
      case Event::FrefDelayed:
        sample();
        break;
      case Event::CkrFall:
        *logic->ckr = 0;
        if (cycle >= kPresetCycle) reset_codes = false;
        evaluate();
        record.logic = outputs();
        record.dco_hz = static_hz;
        record.unlisted_band |= unlisted_band;
        break;
      case Event::Tick:
        if (!record.reference_edge) {
          record.logic = outputs();
          record.dco_hz = static_hz;
        }
        if (observer) observer(record);
        cycle++;
        start_cycle();
        if (options.noise.dco) {
          noise_hz = white_sigma_hz * dco_white.gaussian() + (flicker ? flicker->next() : 0);
          if (*logic->dco_en) set_frequency(static_hz + noise_hz);
        }
        break;
    }
  }

  // Sampler: nearest DCO edge, decision with noise and metastable window,
  // then q and ckr retimed on falling CKV edges after fref_d.
  void sample() {
    double phase = phase_at(now);
    if (segment.frequency <= 0) return;
    double edge = time_of_phase(std::nearbyint(phase));
    double error = edge - now;
    double input = error + sampler_sigma * sampler_random.gaussian();
    double decision = input - params.sampler_offset_s;
    bool q;
    if (std::abs(decision) < params.sampler_metastable_s / 2)
      q = metastable_random.uniform() < 0.5;
    else
      q = decision < 0;

    record.t_fref_d = now;
    record.timing_error = error;
    record.sampler_input = input;
    record.q = q;
    *logic->q = q;

    double first_fall = std::floor(phase - 0.5) + 1.5;
    ckr_phase = first_fall + 1;
    ckr_pending = true;
  }

  void ckr_rise() {
    ckr_pending = false;
    *logic->cnt = static_cast<int>(static_cast<int64_t>(std::floor(ckr_phase)) & 63);
    record.cnt = *logic->cnt;
    *logic->ckr = 1;
    evaluate();
    schedule(now + reference_period / 2, Event::CkrFall);
  }

  void ckv8_toggle() {
    ckv8_level = !ckv8_level;
    ckv8_phase += 4;
    *logic->ckv8 = ckv8_level;
    evaluate();
  }

  // Run until the given time, or until the tick that opens a given cycle,
  // with the DCO-derived edges interleaved with the queue.
  void run_until(double end, int64_t target = INT64_MAX) {
    while (cycle < target) {
      double next_queue = queue.empty() ? INFINITY : queue.top().time;

      // ckv8 edges may have fallen behind while the DCO was stopped
      double current = phase_at(now);
      if (ckv8_phase <= current) ckv8_phase = 4 * std::floor(current / 4) + 4;
      double next_ckv8 = time_of_phase(ckv8_phase);
      double next_ckr = ckr_pending ? time_of_phase(ckr_phase) : INFINITY;
      double next = std::min({next_queue, next_ckv8, next_ckr});
      if (next >= end) {
        now = end;
        break;
      }

      now = next;
      if (next == next_ckr) ckr_rise();
      else if (next == next_ckv8) ckv8_toggle();
      else {
        Scheduled item = queue.top();
        queue.pop();
        handle(item);
      }
    }
  }

  LogicOutputs outputs() const {
    LogicOutputs out;
    out.dco_en = *logic->dco_en;
    out.band = *logic->band;
    out.fine = *logic->fine;
    out.prop = *logic->prop;
    out.pb = *logic->pb;
    out.code = *logic->code;
    out.out_en = *logic->out_en;
    out.lor = *logic->lor;
    out.locked = *logic->locked;
    return out;
  }

  // APB, with pclk running only here

  void pclk_cycle() {
    *logic->pclk = 1;
    evaluate();
    *logic->pclk = 0;
    evaluate();
  }

  uint32_t access(bool write, uint32_t address, uint32_t data) {
    for (int i = 0; i < 4; i++) pclk_cycle();
    *logic->psel = 1;
    *logic->penable = 0;
    *logic->pwrite = write;
    *logic->paddr = address;
    *logic->pwdata = data;
    evaluate();
    pclk_cycle();
    *logic->penable = 1;
    evaluate();
    // Status reads wait for a fresh snapshot from the loop, so the model
    // runs on between pclk cycles while pready is low.
    uint32_t value = 0;
    bool done = false;
    for (int wait = 0; wait < 64 && !done; wait++) {
      done = *logic->pready;
      value = *logic->prdata;
      if (done && *logic->pslverr) throw std::runtime_error("APB error at address " + std::to_string(address));
      if (!done) run_until(now + kPclkPeriod);
      pclk_cycle();
    }
    if (!done) throw std::runtime_error("APB access never completed");
    *logic->psel = 0;
    *logic->penable = 0;
    *logic->pwrite = 0;
    evaluate();
    for (int i = 0; i < 4; i++) pclk_cycle();
    return value;
  }
};

Loop::Loop(const Params &params, const LoopOptions &options) : impl_(std::make_unique<Impl>(params, options)) {}
Loop::~Loop() = default;

void Loop::write_register(uint32_t address, uint32_t value) {
  impl_->access(true, address, value);
  if (address == reg::kFcw) impl_->ideal_fcw = (value & 0x7FFF) / 1024.0;
}

uint32_t Loop::read_register(uint32_t address) { return impl_->access(false, address, 0); }

void Loop::set_reset(bool asserted) {
  *impl_->logic->rst_n = !asserted;
  impl_->evaluate();
}

void Loop::set_reference_running(bool running) { impl_->reference_running = running; }
void Loop::add_reference_step(double seconds) { impl_->add_step(seconds); }

void Loop::set_drift(double supply_v, double temperature_k) {
  if (!impl_->params.has_drift && (supply_v != 0 || temperature_k != 0))
    throw ParamError("the parameter file gives no supply or temperature sensitivity, and this run drifts");
  impl_->drift_hz = supply_v * impl_->params.dco_kvdd_hz_per_v + temperature_k * impl_->params.dco_ktemp_hz_per_k;
  impl_->update_dco();
}

void Loop::add_dco_offset(double hz) {
  impl_->offset_hz += hz;
  impl_->update_dco();
}

void Loop::set_table_scale(double factor) {
  impl_->table_scale = factor;
  impl_->update_dco();
}

void Loop::set_dtc_delay_table(const std::vector<std::pair<int, double>> &table) {
  if (table.size() < 2) throw ParamError("DTC table needs at least two codes");
  impl_->params.dtc_delay = table;
}

void Loop::run(int64_t cycles) { impl_->run_until(INFINITY, impl_->cycle + cycles); }

void Loop::set_observer(std::function<void(const CycleRecord &)> observer) { impl_->observer = std::move(observer); }

double Loop::time() const { return impl_->now; }
double Loop::dco_phase() const { return impl_->phase_at(impl_->now); }
double Loop::dco_frequency() const { return impl_->segment.frequency; }
int64_t Loop::cycle() const { return impl_->cycle; }
LogicOutputs Loop::outputs() const { return impl_->outputs(); }
uint32_t Loop::fcw_word() const { return static_cast<uint32_t>(std::lround(impl_->ideal_fcw * 1024)); }

}  // namespace sesdtc
