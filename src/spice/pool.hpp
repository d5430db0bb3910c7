// Fixed worker pool for indexed jobs
#pragma once

#include <algorithm>
#include <atomic>
#include <cstddef>
#include <exception>
#include <optional>
#include <thread>
#include <vector>

namespace luprox::spice {

// One worker per core
inline int default_workers() { return std::max(1u, std::thread::hardware_concurrency()); }

// Runs job(worker, index) for every index below count on a fixed number of
// workers and returns the results in index order. Worker numbers run from 0
// to workers - 1, so a worker can own a folder. After a failure no new job
// starts, and the failure of the lowest failed index is rethrown.
template <class Result, class Job>
std::vector<Result> run_pool(std::size_t count, int workers, Job job) {
  std::vector<std::optional<Result>> results(count);
  std::vector<std::exception_ptr> failures(count);
  std::atomic<std::size_t> next{0};
  std::atomic<bool> failed{false};

  // Take indices in order until done or failed
  auto work = [&](int worker) {
    while (!failed.load()) {
      std::size_t index = next.fetch_add(1);
      if (index >= count) return;
      try {
        results[index].emplace(job(worker, index));
      } catch (...) {
        failures[index] = std::current_exception();
        failed.store(true);
      }
    }
  };

  int threads = static_cast<int>(std::min<std::size_t>(std::max(workers, 1), std::max<std::size_t>(count, 1)));
  if (threads == 1) {
    work(0);
  } else {
    std::vector<std::thread> pool;
    for (int worker = 0; worker < threads; ++worker) pool.emplace_back(work, worker);
    for (std::thread& thread : pool) thread.join();
  }

  for (const std::exception_ptr& failure : failures) {
    if (failure) std::rethrow_exception(failure);
  }
  std::vector<Result> gathered;
  gathered.reserve(count);
  for (std::optional<Result>& result : results) gathered.push_back(std::move(*result));
  return gathered;
}

// Same pool for jobs without a result
template <class Job>
void run_pool_each(std::size_t count, int workers, Job job) {
  run_pool<bool>(count, workers, [&](int worker, std::size_t index) {
    job(worker, index);
    return true;
  });
}

}  // namespace luprox::spice
