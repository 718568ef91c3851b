// ============================================================================
// cache.cpp : deck hashing and kit provenance
// ============================================================================
#include "common/text.hpp"
#include "spice/cache.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <memory>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace fs = std::filesystem;

std::string sha256_hex(const std::string& text) {
    std::array<unsigned char, EVP_MAX_MD_SIZE> digest{};
    unsigned int length = 0;
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), EVP_MD_CTX_free);
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1 ||
        EVP_DigestUpdate(context.get(), text.data(), text.size()) != 1 ||
        EVP_DigestFinal_ex(context.get(), digest.data(), &length) != 1)
        throw std::runtime_error("sha256: OpenSSL digest failed");
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int i = 0; i < length; ++i) {
        out += hex[digest[i] >> 4];
        out += hex[digest[i] & 15];
    }
    return out;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    const fs::path target(path);
    if (target.has_parent_path()) fs::create_directories(target.parent_path());
    const std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        if (!out) throw std::runtime_error("cannot write " + path);
        out << text;
        if (!out) throw std::runtime_error("write failed: " + path);
    }
    fs::rename(partial, target);
}

std::string sha256_file(const std::string& path) { return sha256_hex(read_text(path)); }

namespace {

void collect(const fs::path& file, const std::string& section, std::vector<std::string>& out, int depth) {
    if (depth > 8) throw std::runtime_error("model include depth exceeds 8 at " + file.string());
    std::ifstream in(file);
    if (!in) throw std::runtime_error("cannot read model file " + file.string());
    out.push_back(fs::weakly_canonical(file).string());
    static const std::regex include_line(R"re(^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?\s*(\S*))re", std::regex::icase);
    const std::string wanted = lower_case(section);
    bool inside = section.empty();
    bool opened = section.empty();
    std::string line;
    while (std::getline(in, line)) {
        if (!section.empty()) {
            std::smatch open;
            static const std::regex lib_open(R"(^\s*\.lib\s+(\S+)\s*$)", std::regex::icase);
            if (std::regex_match(line, open, lib_open)) {
                inside = lower_case(open[1]) == wanted;
                opened = opened || inside;
                continue;
            }
            static const std::regex lib_close(R"(^\s*\.endl\b.*)", std::regex::icase);
            if (std::regex_match(line, lib_close)) {
                inside = false;
                continue;
            }
        }
        if (!inside) continue;
        std::smatch match;
        if (!std::regex_search(line, match, include_line)) continue;
        const fs::path target = file.parent_path() / match[2].str();
        const std::string kind = lower_case(match[1]);
        if (kind == "lib")
            collect(target, match[3].str(), out, depth + 1);
        else
            collect(target, "", out, depth + 1);
    }
    if (!opened) throw std::runtime_error("model file " + file.string() + " has no section " + section);
}

}  // namespace

std::vector<std::string> model_files(const std::string& combined_lib, const std::string& section) {
    std::vector<std::string> files;
    collect(combined_lib, section, files, 0);
    return files;
}

std::string kit_digest(const std::string& combined_lib, const std::string& section, const std::string& netlist) {
    std::string joined;
    for (const auto& file : model_files(combined_lib, section)) joined += sha256_file(file) + "\n";
    joined += sha256_file(netlist) + "\n";
    return sha256_hex(joined);
}

std::string ngspice_version() {
    std::unique_ptr<FILE, decltype(&pclose)> pipe(popen("ngspice --version 2>&1", "r"), pclose);
    if (!pipe) throw std::runtime_error("cannot start ngspice --version");
    std::array<char, 512> buffer{};
    static const std::regex release(R"((ngspice-[0-9][0-9A-Za-z.+-]*))");
    std::string found;
    while (fgets(buffer.data(), buffer.size(), pipe.get())) {
        std::smatch match;
        const std::string line(buffer.data());
        if (found.empty() && std::regex_search(line, match, release)) found = match[1];
    }
    if (found.empty()) throw std::runtime_error("ngspice --version printed no release name; is ngspice installed?");
    return found;
}

}  // namespace approxeffort
