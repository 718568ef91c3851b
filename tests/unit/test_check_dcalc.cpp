// ============================================================================
// test_check_dcalc.cpp : tests of the OpenSTA table lookups
// ============================================================================
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/dcalc.hpp"
#include "check/tool_read.hpp"
#include "liberty/parser.hpp"
#include "test_support.hpp"

using namespace approxeffort;

namespace {

const std::string root = PROJECT_ROOT;
const std::string inverter_lib = root + "/liberty/tt/sky130_fd_sc_hd__inv_1.lib";
const std::string select_lib = root + "/tests/cases/liberty/dcalc_select.lib";
const std::string select_ps_lib = root + "/tests/cases/liberty/dcalc_select_ps.lib";

const DcalcQuery inverter_query{"sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", 0.1, 0.002};

std::string recorded(const std::string& name) { return read_text_file(root + "/tests/cases/sta/" + name); }

std::string work_folder(const std::string& name) {
    return (scratch_folder("approxeffort_dcalc") / name).string();
}

// The text with the first occurrence of part replaced; the part must be there.
std::string replaced(std::string text, const std::string& part, const std::string& by) {
    const std::size_t at = text.find(part);
    if (at == std::string::npos) throw std::logic_error("no '" + part + "' in the recorded log");
    return text.replace(at, part.size(), by);
}

// ----------------------------------------------------------------------------
// tables from the Liberty file
// ----------------------------------------------------------------------------

struct Grid {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};

Grid table_of(const std::string& path, const std::string& related, const std::string& sense,
              const std::string& type) {
    const LibertyGroup library = parse_liberty_file(path);
    for (const LibertyGroup* cell : find_groups(library, "cell"))
        for (const LibertyGroup* pin : find_groups(*cell, "pin"))
            for (const LibertyGroup* timing : find_groups(*pin, "timing")) {
                if (simple_value(*timing, "related_pin") != related || simple_value(*timing, "timing_sense") != sense)
                    continue;
                const auto tables = find_groups(*timing, type);
                if (tables.size() != 1) throw std::logic_error("no single " + type + " table");
                Grid grid;
                grid.index_1 = parse_liberty_list(complex_args(*tables[0], "index_1").at(0), "index_1");
                grid.index_2 = parse_liberty_list(complex_args(*tables[0], "index_2").at(0), "index_2");
                for (const auto& row : complex_args(*tables[0], "values"))
                    grid.values.push_back(parse_liberty_list(row, "values"));
                return grid;
            }
    throw std::logic_error("no timing group " + related + " " + sense);
}

double bilinear(const Grid& grid, double x, double y) {
    std::size_t i = 0, j = 0;
    while (i + 2 < grid.index_1.size() && x > grid.index_1[i + 1]) ++i;
    while (j + 2 < grid.index_2.size() && y > grid.index_2[j + 1]) ++j;
    const double u = (x - grid.index_1[i]) / (grid.index_1[i + 1] - grid.index_1[i]);
    const double v = (y - grid.index_2[j]) / (grid.index_2[j + 1] - grid.index_2[j]);
    const auto& a = grid.values[i];
    const auto& b = grid.values[i + 1];
    return (1 - u) * ((1 - v) * a[j] + v * a[j + 1]) + u * ((1 - v) * b[j] + v * b[j + 1]);
}

void expect_corners_differ(const Grid& grid) {
    const std::vector<double> corners = {grid.values.front().front(), grid.values.front().back(),
                                         grid.values.back().front(), grid.values.back().back()};
    for (std::size_t a = 0; a < corners.size(); ++a)
        for (std::size_t b = a + 1; b < corners.size(); ++b) EXPECT_NE(corners[a], corners[b]);
}

// All four figures of one query against the tables at (x, y).
void expect_tables(const std::string& path, const std::string& related, const std::string& sense,
                   const DcalcValues& values, double x, double y) {
    const double tolerance = 1e-6;
    EXPECT_NEAR(values.rise_delay_ns, bilinear(table_of(path, related, sense, "cell_rise"), x, y), tolerance);
    EXPECT_NEAR(values.rise_slew_ns, bilinear(table_of(path, related, sense, "rise_transition"), x, y), tolerance);
    EXPECT_NEAR(values.fall_delay_ns, bilinear(table_of(path, related, sense, "cell_fall"), x, y), tolerance);
    EXPECT_NEAR(values.fall_slew_ns, bilinear(table_of(path, related, sense, "fall_transition"), x, y), tolerance);
}

}  // namespace

// ============================================================================
// recorded logs
// ============================================================================

TEST(CheckDcalc, ParsesRecordedInverterLog) {
    const auto values = parse_dcalc(recorded("dcalc_inv_1.txt"), {inverter_query});
    ASSERT_EQ(values.size(), 1u);
    EXPECT_DOUBLE_EQ(values[0].rise_delay_ns, 0.06770854);
    EXPECT_DOUBLE_EQ(values[0].rise_slew_ns, 0.03832249);
    EXPECT_DOUBLE_EQ(values[0].fall_delay_ns, 0.03527819);
    EXPECT_DOUBLE_EQ(values[0].fall_slew_ns, 0.02633928);
}

// The recorded library is in ps and fF and prints the negative group first.
TEST(CheckDcalc, SelectsBySenseInBothOrders) {
    const std::string log = recorded("dcalc_select_ps.txt");
    const DcalcQuery positive{"demo_select", "S", "Y", "positive_unate", 0.1, 0.01};
    DcalcQuery negative = positive;
    negative.timing_sense = "negative_unate";
    DcalcQuery late_positive = positive;
    late_positive.slew_ns = 0.3;
    late_positive.load_pf = 0.03;
    DcalcQuery late_negative = late_positive;
    late_negative.timing_sense = "negative_unate";

    const auto first = parse_dcalc(log, {positive, late_negative});
    const auto second = parse_dcalc(log, {negative, late_positive});
    ASSERT_EQ(first.size(), 2u);
    ASSERT_EQ(second.size(), 2u);
    EXPECT_NEAR(first[0].rise_delay_ns, 0.079, 1e-9);
    EXPECT_NEAR(first[0].fall_slew_ns, 0.047, 1e-9);
    EXPECT_NEAR(second[0].rise_delay_ns, 0.110, 1e-9);
    EXPECT_NEAR(second[0].fall_slew_ns, 0.062, 1e-8);
    EXPECT_NEAR(first[1].rise_delay_ns, 0.20225, 1e-9);
    EXPECT_NEAR(second[1].rise_delay_ns, 0.1555, 1e-9);
    EXPECT_NEAR(second[1].fall_delay_ns, 0.13675, 1e-9);
}

// The log holds the settings back in single precision, within 1e-5 of those asked.
TEST(CheckDcalc, RejectsAnotherSettingThanAsked) {
    const std::string log = recorded("dcalc_inv_1.txt");
    DcalcQuery query = inverter_query;
    query.slew_ns = 0.1000005;
    EXPECT_NO_THROW(parse_dcalc(log, {query}));
    query.slew_ns = 0.100002;
    expect_throw_with([&] { parse_dcalc(log, {query}); }, "input transition");
    query = inverter_query;
    query.load_pf = 0.00200001;
    EXPECT_NO_THROW(parse_dcalc(log, {query}));
    query.load_pf = 0.00200004;
    expect_throw_with([&] { parse_dcalc(log, {query}); }, "output load");
}

// ============================================================================
// garbled logs
// ============================================================================

TEST(CheckDcalc, GarbledLogsThrowWithTheQuery) {
    const std::string log = recorded("dcalc_inv_1.txt");
    const std::string arc_block = log.substr(log.find("A v -> Y ^"),
                                             log.find("approxeffort query 0 end") - log.find("A v -> Y ^"));
    const std::vector<std::pair<std::string, std::string>> cases = {
        {replaced(log, "Delay = 0.03527819\n", ""), "no Delay line"},
        {replaced(log, "Slew = 0.03832249\n", ""), "no Slew line"},
        {replaced(log, "approxeffort query 0 end", arc_block + "approxeffort query 0 end"), "repeated arc"},
        {replaced(log, arc_block, ""), "no arc to a rising output"},
        {replaced(log, "Arc type: combinational\n",
                  "Arc type: combinational\nWarning 1259: demo.lib line 32, cell_rise row has 4 columns\n"),
         "sta reported a problem"},
        {replaced(log, "Delay = 0.06770854", "Delay = nan"), "not a finite number"},
        {replaced(log, "Delay = 0.06770854", "Delay = 0.0677x"), "not a finite number"},
        {replaced(log, "Table value = 0.03527819", "Table value = inf"), "not a finite number"},
        {replaced(log, "Delay = 0.06770854\n", "Delay = 0.06770854\nDelay = 0.06770854\n"), "repeated Delay"},
        {replaced(log, "PVT scale factor", "Load scale factor"), "unparsed line"},
        {replaced(log, "A v -> Y ^", "A v -> Y v"), "against its sense"},
        {replaced(log, "Cell: sky130_fd_sc_hd__inv_1", "Cell: sky130_fd_sc_hd__inv_2"), "another cell"},
        {replaced(log, "A v -> Y ^", "B v -> Y ^"), "another pin pair"},
    };
    for (const auto& [text, reason] : cases) {
        const std::string message = message_of([&] { parse_dcalc(text, {inverter_query}); });
        EXPECT_NE(message.find(reason), std::string::npos) << reason << ": " << message;
        EXPECT_NE(message.find("query 0 (sky130_fd_sc_hd__inv_1 A -> Y negative_unate), log line"), std::string::npos)
            << message;
    }
}

TEST(CheckDcalc, MissingMarkersThrow) {
    const std::string log = recorded("dcalc_inv_1.txt");
    expect_throw_with([&] { parse_dcalc(replaced(log, "approxeffort query 0 end\n", ""), {inverter_query}); },
                      "no end marker");
    expect_throw_with([&] { parse_dcalc(replaced(log, "approxeffort dcalc end\n", ""), {inverter_query}); },
                      "no end marker for the run");
    expect_throw_with([&] { parse_dcalc(replaced(log, "approxeffort query 0 begin\n", ""), {inverter_query}); },
                      "outside any query");
    expect_throw_with([&] { parse_dcalc(replaced(log, "approxeffort library units\n", ""), {inverter_query}); },
                      "units outside a units report");
    expect_throw_with([&] { parse_dcalc("", {inverter_query}); }, "no end marker");
}

TEST(CheckDcalc, QueryCountAndUnitsMustMatch) {
    const std::string log = recorded("dcalc_inv_1.txt");
    expect_throw_with([&] { parse_dcalc(log, {inverter_query, inverter_query}); }, "1 queries in the log, 2 asked");
    expect_throw_with([&] { parse_dcalc(log, {}); }, "query 0 in the log, 0 asked");

    // The command units block is the second one.
    const std::size_t command = log.find("approxeffort command units");
    std::string other = log;
    other.replace(other.find(" time 1ns", command), 9, " time 1ps");
    expect_throw_with([&] { parse_dcalc(other, {inverter_query}); }, "command units");
    expect_throw_with([&] { parse_dcalc(replaced(log, " time 1ns", " time 1parsec"), {inverter_query}); },
                      "not understood");
}

// ============================================================================
// netlist and script
// ============================================================================

TEST(CheckDcalc, NetlistTiesSideInputsToPorts) {
    const auto pins = liberty_cell_pins(select_lib);
    ASSERT_EQ(pins.count("demo_select"), 1u);
    EXPECT_EQ(pins.at("demo_select").inputs, (std::vector<std::string>{"A", "B", "S"}));
    EXPECT_EQ(pins.at("demo_select").outputs, (std::vector<std::string>{"Y"}));

    const DcalcQuery query{"demo_select", "S", "Y", "positive_unate", 0.1, 0.01};
    const std::string netlist = dcalc_netlist({query, query}, pins);
    EXPECT_NE(netlist.find("demo_select q0 (.A(q0_A), .B(q0_B), .S(q0_S), .Y(q0_Y));"), std::string::npos) << netlist;
    EXPECT_NE(netlist.find("demo_select q1 (.A(q1_A), .B(q1_B), .S(q1_S), .Y(q1_Y));"), std::string::npos) << netlist;
    EXPECT_NE(netlist.find("  input q1_B;"), std::string::npos);
    EXPECT_NE(netlist.find("  output q1_Y;"), std::string::npos);

    const std::string script = dcalc_script("lib.lib", "net.v", {query, query});
    EXPECT_NE(script.find("set_input_transition 0.1 [get_ports q1_S]"), std::string::npos) << script;
    EXPECT_NE(script.find("set_load 0.01 [get_ports q1_Y]"), std::string::npos) << script;
    EXPECT_LT(script.find("read_liberty"), script.find("set_cmd_units -time ns -capacitance pF"));
}

TEST(CheckDcalc, BadQueriesThrow) {
    const auto pins = liberty_cell_pins(select_lib);
    const DcalcQuery good{"demo_select", "S", "Y", "positive_unate", 0.1, 0.01};
    auto with = [&](auto change) {
        DcalcQuery query = good;
        change(query);
        return query;
    };
    expect_throw_with([&] { dcalc_netlist({with([](DcalcQuery& q) { q.cell = "nokit_cell"; })}, pins); }, "no such cell");
    expect_throw_with([&] { dcalc_netlist({with([](DcalcQuery& q) { q.related_pin = "Y"; })}, pins); },
                      "not an input");
    expect_throw_with([&] { dcalc_netlist({with([](DcalcQuery& q) { q.output = "A"; })}, pins); }, "not an output");
    expect_throw_with([&] { dcalc_netlist({with([](DcalcQuery& q) { q.timing_sense = "non_unate"; })}, pins); },
                      "positive_unate or negative_unate");
    expect_throw_with([&] { dcalc_netlist({}, pins); }, "no queries");

    // limits: a transition above zero, a load from zero
    expect_throw_with([&] { dcalc_script("l", "n", {with([](DcalcQuery& q) { q.slew_ns = 0; })}); }, "not positive");
    EXPECT_NO_THROW(dcalc_script("l", "n", {with([](DcalcQuery& q) { q.slew_ns = 1e-9; })}));
    expect_throw_with([&] { dcalc_script("l", "n", {with([](DcalcQuery& q) { q.slew_ns = NAN; })}); }, "not positive");
    expect_throw_with([&] { dcalc_script("l", "n", {with([](DcalcQuery& q) { q.load_pf = -1e-9; })}); },
                      "not a load");
    EXPECT_NO_THROW(dcalc_script("l", "n", {with([](DcalcQuery& q) { q.load_pf = 0; })}));
    expect_throw_with([&] { dcalc_script("a{b", "n", {good}); }, "Tcl word");
}

TEST(CheckDcalc, CellPinsOfMissingFileThrow) {
    EXPECT_THROW(liberty_cell_pins(root + "/tests/cases/liberty/nokit.lib"), std::runtime_error);
}

// ============================================================================
// OpenSTA runs
// ============================================================================

// One grid entry, one place inside the table and one in its last interval on
// both axes, each off the grid on both axes.
TEST(CheckDcalc, InverterLookupsMatchTheTable) {
    const Grid rise = table_of(inverter_lib, "A", "negative_unate", "cell_rise");
    const std::size_t last_1 = rise.index_1.size() - 1, last_2 = rise.index_2.size() - 1;
    for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        expect_corners_differ(table_of(inverter_lib, "A", "negative_unate", type));

    const std::vector<std::pair<double, double>> places = {
        {rise.index_1[3], rise.index_2[5]},
        {0.6 * rise.index_1[4] + 0.4 * rise.index_1[5], 0.3 * rise.index_2[7] + 0.7 * rise.index_2[8]},
        {0.35 * rise.index_1[last_1 - 1] + 0.65 * rise.index_1[last_1],
         0.8 * rise.index_2[last_2 - 1] + 0.2 * rise.index_2[last_2]},
    };
    std::vector<DcalcQuery> queries;
    for (const auto& [slew, load] : places)
        queries.push_back({"sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate", slew, load});
    const auto values = run_dcalc(inverter_lib, queries, work_folder("inverter"));
    ASSERT_EQ(values.size(), places.size());

    // the grid entry itself
    EXPECT_NEAR(values[0].rise_delay_ns, rise.values[3][5], 1e-6);
    EXPECT_NEAR(values[0].fall_delay_ns, table_of(inverter_lib, "A", "negative_unate", "cell_fall").values[3][5],
                1e-6);
    for (std::size_t place = 0; place < places.size(); ++place)
        expect_tables(inverter_lib, "A", "negative_unate", values[place], places[place].first,
                      places[place].second);
    EXPECT_TRUE(std::filesystem::exists(work_folder("inverter") + "/dcalc.log"));
}

// The same planted tables in ns and pF and in ps and fF give the same values.
TEST(CheckDcalc, SelectLookupsInBothUnits) {
    for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        for (const char* sense : {"positive_unate", "negative_unate"})
            expect_corners_differ(table_of(select_lib, "S", sense, type));

    const std::vector<DcalcQuery> queries = {
        {"demo_select", "S", "Y", "positive_unate", 0.1, 0.01},
        {"demo_select", "S", "Y", "negative_unate", 0.1, 0.01},
        {"demo_select", "S", "Y", "negative_unate", 0.37, 0.042},
        {"demo_select", "S", "Y", "positive_unate", 0.37, 0.042},
    };
    const auto in_ns = run_dcalc(select_lib, queries, work_folder("select_ns"));
    const auto in_ps = run_dcalc(select_ps_lib, queries, work_folder("select_ps"));
    ASSERT_EQ(in_ns.size(), queries.size());
    ASSERT_EQ(in_ps.size(), queries.size());
    for (std::size_t index = 0; index < queries.size(); ++index) {
        const DcalcQuery& query = queries[index];
        expect_tables(select_lib, "S", query.timing_sense, in_ns[index], query.slew_ns, query.load_pf);
        expect_tables(select_lib, "S", query.timing_sense, in_ps[index], query.slew_ns, query.load_pf);
    }
    EXPECT_NE(in_ns[0].rise_delay_ns, in_ns[1].rise_delay_ns);
    EXPECT_NE(in_ns[2].fall_slew_ns, in_ns[3].fall_slew_ns);
}

TEST(CheckDcalc, RunOnMissingLibraryThrows) {
    EXPECT_THROW(run_dcalc(root + "/tests/cases/liberty/nokit.lib", {inverter_query}, work_folder("missing")),
                 std::runtime_error);
}

// The project's parser reads the short row, so the warning comes from sta.
TEST(CheckDcalc, RunOnLibraryThatStaWarnsAboutThrows) {
    const DcalcQuery query{"demo_buffer", "A", "X", "positive_unate", 0.1, 0.01};
    expect_throw_with(
        [&] { run_dcalc(root + "/tests/cases/liberty/read_row_count.lib", {query}, work_folder("row_count")); },
        "sta reported a problem");
}
