// Pass and fail lines of the model tests
#pragma once
#include <cstdarg>
#include <cstdio>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void report(bool ok, const char *name, const char *detail, ...) __attribute__((format(printf, 3, 4)));
inline void report(bool ok, const char *name, const char *detail, ...) {
  std::printf("%s %s: ", ok ? "PASS" : "FAIL", name);
  va_list args;
  va_start(args, detail);
  std::vprintf(detail, args);
  va_end(args);
  std::printf("\n");
  (ok ? passed : failed)++;
}

// A known miss stays in: it prints as XFAIL with its reason, and it fails
// if it ever passes, so that the listing is taken out.
inline int listed_misses = 0;

inline void listed_miss(bool ok, const char *name, const char *reason, const char *detail, ...)
    __attribute__((format(printf, 4, 5)));
inline void listed_miss(bool ok, const char *name, const char *reason, const char *detail, ...) {
  std::printf("%s %s: ", ok ? "FAIL" : "XFAIL", name);
  va_list args;
  va_start(args, detail);
  std::vprintf(detail, args);
  va_end(args);
  std::printf(ok ? " (listed as a miss, but passed: %s)\n" : " (listed miss: %s)\n", reason);
  if (ok) failed++;
  else listed_misses++;
}

inline int finish() {
  if (listed_misses) std::printf("%d listed misses\n", listed_misses);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}

}  // namespace check
