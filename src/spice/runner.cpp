#include "spice/runner.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

#include <sys/wait.h>

#include "core/error.hpp"

namespace rivet::spice {

namespace fs = std::filesystem;

namespace {

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    if (!out || !(out << text))
        fail("cannot write " + path.string());
}

std::string read_file(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string quoted(const std::string& text)
{
    std::string out = "'";
    for (char c : text)
        out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

DeckResult run_one(const DeckJob& job, const fs::path& folder)
{
    DeckResult result;
    result.name = job.name;
    result.deck_path = (folder / (job.name + ".sp")).string();
    result.log_path = (folder / (job.name + ".log")).string();
    write_file(result.deck_path, job.text);

    auto start = std::chrono::steady_clock::now();
    std::string command = "cd " + quoted(folder.string()) + " && ngspice -b " + quoted(job.name + ".sp") + " > " +
                          quoted(job.name + ".log") + " 2>&1";
    int status = std::system(command.c_str());
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    result.log = read_file(result.log_path);

    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    if (code == 127)
        fail("ngspice is not on PATH");
    if (code != 0)
        fail("ngspice stopped with status " + std::to_string(code) + " on " + result.deck_path + " (log " +
             result.log_path + ")");
    return result;
}

}

std::vector<DeckResult> run_decks(const std::vector<DeckJob>& jobs, const std::string& runs_folder,
                                  int workers)
{
    if (workers < 1)
        fail("the worker count must be at least 1");
    std::vector<DeckResult> results(jobs.size());
    std::vector<std::string> errors;
    std::mutex error_lock;
    std::atomic<std::size_t> next{0};

    auto work = [&](int worker) {
        try {
            fs::path folder = fs::path(runs_folder) / ("worker-" + std::to_string(worker));
            fs::create_directories(folder);
            write_file(folder / ".spiceinit",
                       "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n");
            for (std::size_t index; (index = next++) < jobs.size();)
                results[index] = run_one(jobs[index], folder);
        } catch (const std::exception& error) {
            std::lock_guard<std::mutex> guard(error_lock);
            errors.push_back(error.what());
        }
    };

    std::vector<std::thread> threads;
    int count = static_cast<int>(std::min<std::size_t>(workers, std::max<std::size_t>(jobs.size(), 1)));
    for (int worker = 0; worker < count; ++worker)
        threads.emplace_back(work, worker);
    for (auto& thread : threads)
        thread.join();

    if (!errors.empty())
        fail(errors.front());
    return results;
}

}
