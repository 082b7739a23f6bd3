#include <cstdio>
#include <cstdlib>

// $fatal would print after the closing count, so the bench leaves through this instead
extern "C" void bench_exit(int code) {
  std::fflush(stdout);
  std::exit(code);
}
