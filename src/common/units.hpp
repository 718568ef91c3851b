// ============================================================================
// units.hpp : capacitance and time quantities with their unit
// ============================================================================
#pragma once

#include <cmath>
#include <stdexcept>
#include <string>

namespace approxeffort {

// A capacitance holds farads and is only built or read through a named unit,
// so a pF figure can never be mixed with an fF one.
class Capacitance {
public:
    constexpr Capacitance() = default;

    static constexpr Capacitance farads(double value) { return Capacitance(value); }
    static constexpr Capacitance picofarads(double value) { return Capacitance(value * 1e-12); }
    static constexpr Capacitance femtofarads(double value) { return Capacitance(value * 1e-15); }

    constexpr double in_farads() const { return value_; }
    constexpr double in_picofarads() const { return value_ * 1e12; }
    constexpr double in_femtofarads() const { return value_ * 1e15; }

    constexpr Capacitance operator+(Capacitance other) const { return Capacitance(value_ + other.value_); }
    constexpr Capacitance operator-(Capacitance other) const { return Capacitance(value_ - other.value_); }
    constexpr Capacitance operator*(double scale) const { return Capacitance(value_ * scale); }
    constexpr double operator/(Capacitance other) const { return value_ / other.value_; }
    constexpr bool operator<(Capacitance other) const { return value_ < other.value_; }
    constexpr bool operator>(Capacitance other) const { return value_ > other.value_; }
    constexpr bool operator==(Capacitance other) const { return value_ == other.value_; }

private:
    constexpr explicit Capacitance(double value) : value_(value) {}
    double value_ = 0.0;
};

// A time holds seconds, built and read through a named unit.
class Time {
public:
    constexpr Time() = default;

    static constexpr Time seconds(double value) { return Time(value); }
    static constexpr Time nanoseconds(double value) { return Time(value * 1e-9); }
    static constexpr Time picoseconds(double value) { return Time(value * 1e-12); }

    constexpr double in_seconds() const { return value_; }
    constexpr double in_nanoseconds() const { return value_ * 1e9; }
    constexpr double in_picoseconds() const { return value_ * 1e12; }

    constexpr Time operator+(Time other) const { return Time(value_ + other.value_); }
    constexpr Time operator-(Time other) const { return Time(value_ - other.value_); }
    constexpr Time operator*(double scale) const { return Time(value_ * scale); }
    constexpr double operator/(Time other) const { return value_ / other.value_; }
    constexpr bool operator<(Time other) const { return value_ < other.value_; }
    constexpr bool operator>(Time other) const { return value_ > other.value_; }

private:
    constexpr explicit Time(double value) : value_(value) {}
    double value_ = 0.0;
};

// accuracy bound against direct ngspice
struct AccuracyBound {
    double fraction = 0.05;
    Time floor = Time::picoseconds(2.0);

    Time at(Time reference) const {
        const double relative = std::fabs(reference.in_seconds()) * fraction;
        return Time::seconds(std::fmax(relative, floor.in_seconds()));
    }
};

}  // namespace approxeffort
