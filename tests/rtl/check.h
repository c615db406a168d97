// Result lines shared by the logic testbenches
#pragma once

#include <cstdarg>
#include <cstdio>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void report(bool ok, const char *name, const char *format, ...) {
  std::printf("%s %s: ", ok ? "PASS" : "FAIL", name);
  va_list args;
  va_start(args, format);
  std::vprintf(format, args);
  va_end(args);
  std::printf("\n");
  (ok ? passed : failed)++;
}

inline int finish(const char *bench) {
  std::printf("%s: %d passed, %d failed\n", bench, passed, failed);
  std::fflush(stdout);
  return failed == 0 && passed > 0 ? 0 : 1;
}

}  // namespace check
