// ============================================================================
// test_support.hpp : kit location, scratch folders and exception checks
// ============================================================================
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <system_error>

#include <unistd.h>

#include <gtest/gtest.h>

// A test that needs the kit fails when PDK_ROOT is unset; it never guesses.
inline const char* require_pdk_root(const char* root) {
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set; the kit tests need it");
    return root;
}

// The action must throw a runtime_error whose message holds part.
inline void expect_throw_with(const std::function<void()>& action, const std::string& part) {
    try {
        action();
        FAIL() << "expected an exception naming '" << part << "'";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

// The text of the runtime_error that the action throws, or "" when it throws none.
inline std::string message_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// A scratch folder of this test process under the temp directory, named
// PREFIX_PID and removed with everything in it when the process exits.
inline std::filesystem::path scratch_folder(const std::string& prefix) {
    struct Folder {
        std::filesystem::path path;
        ~Folder() {
            std::error_code ignored;
            std::filesystem::remove_all(path, ignored);
        }
    };
    static std::map<std::string, Folder> folders;
    Folder& folder = folders[prefix];
    if (folder.path.empty()) {
        folder.path = std::filesystem::temp_directory_path() / (prefix + "_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder.path);
    }
    return folder.path;
}
