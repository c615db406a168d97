// FFT, tone and PSD estimates, jitter integral
#include <algorithm>
#include <cmath>

#include "sesdtc_model.h"

namespace sesdtc {

namespace {

bool power_of_two(size_t n) { return n >= 2 && (n & (n - 1)) == 0; }

std::vector<double> blackman_harris(size_t n) {
  std::vector<double> w(n);
  for (size_t i = 0; i < n; i++) {
    double x = 2 * M_PI * i / n;
    w[i] = 0.35875 - 0.48829 * std::cos(x) + 0.14128 * std::cos(2 * x) - 0.01168 * std::cos(3 * x);
  }
  return w;
}

std::vector<double> hann(size_t n) {
  std::vector<double> w(n);
  for (size_t i = 0; i < n; i++) w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / n);
  return w;
}

}  // namespace

void fft(std::vector<std::complex<double>> &data) {
  size_t n = data.size();
  if (!power_of_two(n)) throw std::invalid_argument("fft size must be a power of two");

  // bit reversal
  for (size_t i = 1, j = 0; i < n; i++) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(data[i], data[j]);
  }

  // butterflies
  for (size_t length = 2; length <= n; length <<= 1) {
    double angle = -2 * M_PI / length;
    std::complex<double> step(std::cos(angle), std::sin(angle));
    for (size_t start = 0; start < n; start += length) {
      std::complex<double> w(1, 0);
      for (size_t k = 0; k < length / 2; k++) {
        std::complex<double> a = data[start + k];
        std::complex<double> b = data[start + k + length / 2] * w;
        data[start + k] = a + b;
        data[start + k + length / 2] = a - b;
        w *= step;
      }
    }
  }
}

namespace {

struct WindowedSpectrum {
  std::vector<std::complex<double>> bins;
  double sum_w2 = 0;
};

WindowedSpectrum windowed_fft(const std::vector<double> &samples) {
  size_t n = samples.size();
  if (!power_of_two(n)) throw std::invalid_argument("tone record must be a power of two long");
  double mean = 0;
  for (double x : samples) mean += x;
  mean /= n;

  std::vector<double> w = blackman_harris(n);
  WindowedSpectrum result;
  result.bins.resize(n);
  for (size_t i = 0; i < n; i++) {
    result.bins[i] = (samples[i] - mean) * w[i];
    result.sum_w2 += w[i] * w[i];
  }
  fft(result.bins);
  return result;
}

// Peak within two bins of the expected one, then the main lobe around it.
// A tone A cos(w n) puts (A^2 / 4) N sum(w^2) into the lobe.
Tone tone_at(const WindowedSpectrum &spectrum, double sample_rate, double frequency_hz) {
  const auto &data = spectrum.bins;
  long n = long(data.size());
  const long lobe = 4;
  long expected = std::lround(frequency_hz * n / sample_rate);
  if (expected - 2 <= lobe || expected + 2 >= n / 2 - lobe)
    throw std::invalid_argument("tone too close to DC or Nyquist for the record");
  long peak = expected;
  for (long k = expected - 2; k <= expected + 2; k++)
    if (std::norm(data[k]) > std::norm(data[peak])) peak = k;
  double power = 0;
  for (long k = peak - lobe; k <= peak + lobe; k++) power += std::norm(data[k]);

  Tone tone;
  tone.frequency_hz = peak * sample_rate / n;
  tone.amplitude = std::sqrt(4 * power / (n * spectrum.sum_w2));
  return tone;
}

}  // namespace

Tone measure_tone(const std::vector<double> &samples, double sample_rate, double frequency_hz) {
  return tone_at(windowed_fft(samples), sample_rate, frequency_hz);
}

Tone largest_tone(const std::vector<double> &samples, double sample_rate, double spacing_hz) {
  WindowedSpectrum spectrum = windowed_fft(samples);
  double bin = sample_rate / samples.size();
  if (spacing_hz < 16 * bin) throw std::invalid_argument("record too short to resolve the tone spacing");
  Tone largest;
  for (double f = spacing_hz; f < sample_rate / 2 - 8 * bin; f += spacing_hz) {
    Tone tone = tone_at(spectrum, sample_rate, f);
    if (tone.amplitude > largest.amplitude) largest = tone;
  }
  return largest;
}

// narrowband PM: sidebands of phi_peak / 2 each
double spur_dbc(double phase_peak_rad) { return 20 * std::log10(phase_peak_rad / 2); }

Spectrum welch(const std::vector<double> &samples, double sample_rate, int segment) {
  size_t n = segment;
  if (!power_of_two(n) || samples.size() < n) throw std::invalid_argument("welch segment must be a power of two within the record");
  std::vector<double> w = hann(n);
  double sum_w2 = 0;
  for (double x : w) sum_w2 += x * x;

  Spectrum spectrum;
  spectrum.psd.assign(n / 2 + 1, 0);
  int count = 0;
  for (size_t start = 0; start + n <= samples.size(); start += n / 2) {
    double mean = 0;
    for (size_t i = 0; i < n; i++) mean += samples[start + i];
    mean /= n;
    std::vector<std::complex<double>> data(n);
    for (size_t i = 0; i < n; i++) data[i] = (samples[start + i] - mean) * w[i];
    fft(data);
    for (size_t k = 0; k <= n / 2; k++) {
      double scale = (k == 0 || k == n / 2) ? 1 : 2;
      spectrum.psd[k] += scale * std::norm(data[k]) / (sample_rate * sum_w2);
    }
    count++;
  }
  for (auto &value : spectrum.psd) value /= count;
  for (size_t k = 0; k <= n / 2; k++) spectrum.frequency_hz.push_back(k * sample_rate / n);
  return spectrum;
}

Spectrum remove_tones(const Spectrum &spectrum, double spacing_hz, int half_width_bins) {
  Spectrum clean = spectrum;
  if (spacing_hz <= 0 || spectrum.frequency_hz.size() < 2) return clean;
  double bin = spectrum.frequency_hz[1] - spectrum.frequency_hz[0];
  long last = long(spectrum.psd.size()) - 1;
  for (double f = spacing_hz; f < spectrum.frequency_hz.back(); f += spacing_hz) {
    long centre = std::lround(f / bin);
    std::vector<double> neighbours;
    for (long k = centre - 3 * half_width_bins - 1; k <= centre + 3 * half_width_bins + 1; k++)
      if (k >= 1 && k <= last && std::abs(k - centre) > half_width_bins) neighbours.push_back(spectrum.psd[k]);
    if (neighbours.empty()) continue;
    std::nth_element(neighbours.begin(), neighbours.begin() + neighbours.size() / 2, neighbours.end());
    double median = neighbours[neighbours.size() / 2];
    for (long k = centre - half_width_bins; k <= centre + half_width_bins; k++)
      if (k >= 1 && k <= last) clean.psd[k] = median;
  }
  return clean;
}

// Each bin stands for the band half a bin either side of it.
double integrate(const Spectrum &spectrum, double f_low, double f_high) {
  if (spectrum.frequency_hz.size() < 2) throw std::invalid_argument("empty spectrum");
  double bin = spectrum.frequency_hz[1] - spectrum.frequency_hz[0];
  if (f_high > spectrum.frequency_hz.back() || f_low < bin)
    throw std::invalid_argument("integration limits outside the spectrum");
  double sum = 0;
  for (size_t k = 0; k < spectrum.psd.size(); k++) {
    double lower = std::max(spectrum.frequency_hz[k] - bin / 2, f_low);
    double upper = std::min(spectrum.frequency_hz[k] + bin / 2, f_high);
    if (upper > lower) sum += spectrum.psd[k] * (upper - lower);
  }
  return sum;
}

double jitter_s(const Spectrum &phase_psd, double carrier_hz, double f_low, double f_high) {
  return std::sqrt(integrate(phase_psd, f_low, f_high)) / (2 * M_PI * carrier_hz);
}

}  // namespace sesdtc
