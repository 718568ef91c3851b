// ============================================================================
// test_spice_cache.cpp : digests, model file lists, kit provenance
// ============================================================================
#include "test_support.hpp"
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <unistd.h>
#include <vector>

#include "cell/kit.hpp"
#include "spice/cache.hpp"

using namespace approxeffort;
namespace fs = std::filesystem;

namespace {

// A combined library whose tt section includes one file and whose ff
// section includes another.
class SpiceCacheTree : public ::testing::Test {
protected:
    void SetUp() override {
        root = fs::temp_directory_path() /
               ("approxeffort-cache-" + std::to_string(getpid()) + "-" +
                ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(root);
        write_text(path("combined.lib.spice"),
                   "* combined models\n"
                   ".lib tt\n"
                   ".include \"corners/tt.spice\"\n"
                   ".endl tt\n"
                   "\n"
                   ".lib ff\n"
                   ".include \"corners/ff.spice\"\n"
                   ".endl ff\n");
        write_text(path("corners/tt.spice"), ".param tt_shift = 0\n");
        write_text(path("corners/ff.spice"), ".param ff_shift = 0\n");
        write_text(path("cells.spice"), ".subckt cell A Y\n.ends\n");
    }

    void TearDown() override { fs::remove_all(root); }

    std::string path(const std::string& name) const { return (root / name).string(); }

    std::string canonical(const std::string& name) const { return fs::weakly_canonical(root / name).string(); }

    fs::path root;
};

}  // namespace

// ============================================================================
// digests
// ============================================================================

TEST(SpiceCache, Sha256OfAbc) {
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(SpiceCache, Sha256OfEmptyText) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(SpiceCache, ReadTextOfMissingFileThrows) {
    try {
        read_text("no/such/deck.sp");
        FAIL() << "expected an exception";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("no/such/deck.sp"), std::string::npos) << error.what();
    }
}

TEST(SpiceCache, DigestOfMissingFileThrows) {
    EXPECT_THROW(sha256_file("no/such/deck.sp"), std::runtime_error);
}

// ============================================================================
// model files
// ============================================================================

TEST_F(SpiceCacheTree, SectionListsItsIncludes) {
    const std::vector<std::string> files = model_files(path("combined.lib.spice"), "tt");
    EXPECT_EQ(files, (std::vector<std::string>{canonical("combined.lib.spice"), canonical("corners/tt.spice")}));
}

TEST_F(SpiceCacheTree, OtherSectionListsItsOwn) {
    const std::vector<std::string> files = model_files(path("combined.lib.spice"), "ff");
    EXPECT_EQ(files, (std::vector<std::string>{canonical("combined.lib.spice"), canonical("corners/ff.spice")}));
}

TEST_F(SpiceCacheTree, SectionNameIgnoresCase) {
    EXPECT_EQ(model_files(path("combined.lib.spice"), "TT").size(), 2u);
}

TEST_F(SpiceCacheTree, NestedLibraryFollowsItsSection) {
    write_text(path("top.lib.spice"), ".lib tt\n.lib \"combined.lib.spice\" ff\n.endl tt\n");
    const std::vector<std::string> files = model_files(path("top.lib.spice"), "tt");
    EXPECT_EQ(files, (std::vector<std::string>{canonical("top.lib.spice"), canonical("combined.lib.spice"),
                                               canonical("corners/ff.spice")}));
}

TEST_F(SpiceCacheTree, MissingIncludeThrows) {
    fs::remove(root / "corners" / "tt.spice");
    EXPECT_THROW(model_files(path("combined.lib.spice"), "tt"), std::runtime_error);
}

TEST_F(SpiceCacheTree, MissingLibraryThrows) {
    EXPECT_THROW(model_files(path("nokit.lib.spice"), "tt"), std::runtime_error);
}

TEST_F(SpiceCacheTree, IncludeLoopThrows) {
    write_text(path("corners/tt.spice"), ".include \"tt.spice\"\n");
    EXPECT_THROW(model_files(path("combined.lib.spice"), "tt"), std::runtime_error);
}

TEST_F(SpiceCacheTree, MissingSectionThrows) {
    EXPECT_THROW(model_files(path("combined.lib.spice"), "ss"), std::runtime_error);
}

TEST(SpiceCache, KitTypicalSectionFiles) {
    const char* root = std::getenv("PDK_ROOT");
    const std::string models = kit_paths(require_pdk_root(root), "sky130_fd_sc_hd").models;
    ASSERT_TRUE(fs::exists(models)) << "kit models missing: " << models;
    const std::vector<std::string> files = model_files(models, "tt");
    ASSERT_GT(files.size(), 2u);
    EXPECT_EQ(files.front(), fs::weakly_canonical(models).string());
    auto named = [&](const std::string& tail) {
        return std::any_of(files.begin(), files.end(), [&](const std::string& file) {
            return file.size() >= tail.size() && file.compare(file.size() - tail.size(), tail.size(), tail) == 0;
        });
    };
    EXPECT_TRUE(named("/corners/tt.spice"));
    EXPECT_FALSE(named("/corners/ff.spice"));
    EXPECT_FALSE(named("/corners/ss.spice"));
}

// ============================================================================
// kit digest
// ============================================================================

TEST_F(SpiceCacheTree, KitDigestFollowsNetlist) {
    const std::string before = kit_digest(path("combined.lib.spice"), "tt", path("cells.spice"));
    EXPECT_EQ(kit_digest(path("combined.lib.spice"), "tt", path("cells.spice")), before);
    write_text(path("cells.spice"), ".subckt cell A Y\n* edited\n.ends\n");
    EXPECT_NE(kit_digest(path("combined.lib.spice"), "tt", path("cells.spice")), before);
}

TEST_F(SpiceCacheTree, KitDigestFollowsIncludedModels) {
    const std::string before = kit_digest(path("combined.lib.spice"), "tt", path("cells.spice"));
    write_text(path("corners/tt.spice"), ".param tt_shift = 0.01\n");
    EXPECT_NE(kit_digest(path("combined.lib.spice"), "tt", path("cells.spice")), before);
}

TEST_F(SpiceCacheTree, KitDigestIgnoresOtherSections) {
    const std::string before = kit_digest(path("combined.lib.spice"), "tt", path("cells.spice"));
    write_text(path("corners/ff.spice"), ".param ff_shift = 0.01\n");
    EXPECT_EQ(kit_digest(path("combined.lib.spice"), "tt", path("cells.spice")), before);
}

TEST_F(SpiceCacheTree, KitDigestOfMissingNetlistThrows) {
    EXPECT_THROW(kit_digest(path("combined.lib.spice"), "tt", path("nokit.spice")), std::runtime_error);
}

TEST_F(SpiceCacheTree, WrittenTextReadsBack) {
    write_text(path("deep/folder/deck.sp"), "* deck\n.end\n");
    EXPECT_EQ(read_text(path("deep/folder/deck.sp")), "* deck\n.end\n");
    EXPECT_FALSE(fs::exists(root / "deep" / "folder" / "deck.sp.partial"));
}
