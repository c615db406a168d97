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

inline int finish() {
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}

}  // namespace check
