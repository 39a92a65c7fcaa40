// ============================================================================
// jitter.hpp   Random jitter from kick sensitivities and noise spectra
// ============================================================================

#pragma once

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

// The arithmetic stays in this header because the library's object list
// belongs to its makefile, and the header needs no entry there.

namespace colvane {

// ----------------------------------------------------------------------------
// Inputs
// ----------------------------------------------------------------------------

// line: an edge sensitivity h(tau) in s/C, tau the time from a charge kick to
// the spine edge, seen through the loop's high pass. control: a node whose
// charge stays, so a kick moves every later edge by gain s/C, seen through
// the loop's low pass.
enum class SourceKind { line, control };

// Noise current density of one node, one-sided, A^2/Hz
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;

    double at(double f) const;
    double highest() const { return frequency.back(); }
};

struct JitterTerm {
    std::string source;
    SourceKind kind = SourceKind::line;
    double weight = 1.0;
    std::vector<double> tau;
    std::vector<double> sensitivity;
    double gain = 0.0;
    Spectrum spectrum;
};

struct JitterSettings {
    double reference = 0.0;  // Hz
    double bandwidth = 0.0;  // first-order loop, Hz
    double from = 1e4;
    double to = 0.0;         // default: half the reference
    int points_per_decade = 100;
};

struct JitterResult {
    std::vector<std::string> sources;
    std::vector<double> rms;                    // s
    double total = 0.0;                         // s
    std::vector<double> offset;                 // Hz
    std::vector<std::vector<double>> density;   // s^2/Hz, [source][offset]
};

// ----------------------------------------------------------------------------
// File reading
// ----------------------------------------------------------------------------

namespace jitter_detail {

inline std::vector<std::vector<std::string>> rows_of(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open");
    std::vector<std::vector<std::string>> rows;
    std::string line;
    while (std::getline(file, line)) {
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> row;
        std::string field;
        while (fields >> field)
            row.push_back(field);
        if (!row.empty())
            rows.push_back(row);
    }
    if (rows.empty())
        throw MeasureError(path + ": no data");
    return rows;
}

inline bool is_number(const std::string& text)
{
    try {
        parse_number(text);
        return true;
    } catch (const MeasureError&) {
        return false;
    }
}

inline double number_in(const std::string& text, const std::string& path, std::size_t row)
{
    try {
        return parse_number(text);
    } catch (const MeasureError&) {
        throw MeasureError(path + ": row " + std::to_string(row) + ": '" + text + "' is not a number");
    }
}

}  // namespace jitter_detail

// Rows of frequency (Hz) and noise amplitude density (A/sqrt(Hz)), as
// ngspice's wrdata writes inoise_spectrum; one header row of names may lead.
inline Spectrum read_spectrum(const std::string& path)
{
    auto rows = jitter_detail::rows_of(path);
    std::size_t first = 0;
    if (std::none_of(rows[0].begin(), rows[0].end(), jitter_detail::is_number))
        first = 1;
    Spectrum spectrum;
    for (std::size_t i = first; i < rows.size(); ++i) {
        if (rows[i].size() != 2)
            throw MeasureError(path + ": row " + std::to_string(i + 1) + " has " +
                               std::to_string(rows[i].size()) + " fields, expected 2");
        double f = jitter_detail::number_in(rows[i][0], path, i + 1);
        double amplitude = jitter_detail::number_in(rows[i][1], path, i + 1);
        if (!(f > 0.0) || !(amplitude >= 0.0) || !std::isfinite(amplitude))
            throw MeasureError(path + ": row " + std::to_string(i + 1) +
                               ": frequency must be positive and density finite and not negative");
        if (!spectrum.frequency.empty() && !(f > spectrum.frequency.back()))
            throw MeasureError(path + ": row " + std::to_string(i + 1) + ": frequency does not increase");
        spectrum.frequency.push_back(f);
        spectrum.density.push_back(amplitude * amplitude);
    }
    if (spectrum.frequency.size() < 2)
        throw MeasureError(path + ": a spectrum needs at least two frequencies");
    return spectrum;
}

// Log-log between points; a zero point makes its interval linear.
inline double Spectrum::at(double f) const
{
    if (f < frequency.front() * (1 - 1e-9) || f > frequency.back() * (1 + 1e-9))
        throw MeasureError("spectrum asked at " + std::to_string(f) + " Hz, outside its range");
    auto upper = std::upper_bound(frequency.begin(), frequency.end(), f);
    std::size_t j = std::min<std::size_t>(std::max<std::ptrdiff_t>(upper - frequency.begin(), 1),
                                          frequency.size() - 1);
    double f0 = frequency[j - 1], f1 = frequency[j];
    double s0 = density[j - 1], s1 = density[j];
    double share = std::log(std::max(f, f0) / f0) / std::log(f1 / f0);
    share = std::clamp(share, 0.0, 1.0);
    if (s0 > 0.0 && s1 > 0.0)
        return s0 * std::pow(s1 / s0, share);
    return s0 + (s1 - s0) * share;
}

// Rows of tau (s) and h (s/C) for a line source, tau increasing; a control
// source's file holds its one gain (s/C).
inline void read_sensitivity(const std::string& path, JitterTerm& term)
{
    auto rows = jitter_detail::rows_of(path);
    if (term.kind == SourceKind::control) {
        if (rows.size() != 1 || rows[0].size() != 1)
            throw MeasureError(path + ": a control source's file holds one number, its gain in s/C");
        term.gain = jitter_detail::number_in(rows[0][0], path, 1);
        return;
    }
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i].size() != 2)
            throw MeasureError(path + ": row " + std::to_string(i + 1) + " has " +
                               std::to_string(rows[i].size()) + " fields, expected 2");
        double tau = jitter_detail::number_in(rows[i][0], path, i + 1);
        double h = jitter_detail::number_in(rows[i][1], path, i + 1);
        if (!term.tau.empty() && !(tau > term.tau.back()))
            throw MeasureError(path + ": row " + std::to_string(i + 1) + ": tau does not increase");
        term.tau.push_back(tau);
        term.sensitivity.push_back(h);
    }
    if (term.tau.size() < 3)
        throw MeasureError(path + ": a line source needs at least three samples");
}

// One term a row: SOURCE KIND WEIGHT SENSITIVITY_FILE SPECTRUM_FILE. Rows of
// one source add in power. Files are found beside the list.
inline std::vector<JitterTerm> read_jitter_sources(const std::string& path)
{
    namespace fs = std::filesystem;
    auto rows = jitter_detail::rows_of(path);
    fs::path folder = fs::path(path).parent_path();
    std::vector<JitterTerm> terms;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const auto& row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);
        if (row.size() != 5)
            throw MeasureError(where + " has " + std::to_string(row.size()) + " fields, expected 5");
        JitterTerm term;
        term.source = row[0];
        if (row[1] == "line")
            term.kind = SourceKind::line;
        else if (row[1] == "control")
            term.kind = SourceKind::control;
        else
            throw MeasureError(where + ": unknown kind '" + row[1] + "'");
        term.weight = jitter_detail::number_in(row[2], path, i + 1);
        if (!(term.weight > 0.0))
            throw MeasureError(where + ": the weight must be positive");
        read_sensitivity((folder / row[3]).string(), term);
        term.spectrum = read_spectrum((folder / row[4]).string());
        terms.push_back(term);
    }
    return terms;
}

// ----------------------------------------------------------------------------
// Arithmetic
// ----------------------------------------------------------------------------

// Fourier transform at f of h taken linear between its samples and zero
// outside them
inline std::complex<double> sensitivity_transform(const std::vector<double>& tau,
                                                  const std::vector<double>& h, double f)
{
    const std::complex<double> i(0.0, 1.0);
    double omega = 2 * M_PI * f;
    std::complex<double> sum = 0.0;
    for (std::size_t k = 0; k + 1 < tau.size(); ++k) {
        double a = tau[k], b = tau[k + 1], width = b - a;
        double ha = h[k], hb = h[k + 1];

        // Short segments by four-point Gauss-Legendre, where the closed form cancels
        if (std::fabs(omega * width) < 0.5) {
            static const double node[4] = {-0.8611363115940526, -0.3399810435848563,
                                           0.3399810435848563, 0.8611363115940526};
            static const double mass[4] = {0.3478548451374538, 0.6521451548625461,
                                           0.6521451548625461, 0.3478548451374538};
            for (int g = 0; g < 4; ++g) {
                double share = 0.5 * (node[g] + 1.0);
                double t = a + width * share;
                sum += 0.5 * width * mass[g] * (ha + (hb - ha) * share) * std::exp(-i * omega * t);
            }
            continue;
        }
        std::complex<double> ea = std::exp(-i * omega * a), eb = std::exp(-i * omega * b);
        std::complex<double> io = i * omega;
        double slope = (hb - ha) / width;
        sum += ha * (ea - eb) / io + slope * (-width * eb / io + (ea - eb) / (io * io));
    }
    return sum;
}

// |1 - H|^2 of a first-order loop
inline double loop_high_pass(double f, double bandwidth)
{
    double x = f / bandwidth;
    return x * x / (1 + x * x);
}

// One-sided density of the spine edges' timing error at offset f, s^2/Hz.
// The edges sample their sensitivity once a period, so every alias of the
// noise within the spectrum's range folds onto f.
inline double term_density(const JitterTerm& term, double f, const JitterSettings& settings)
{
    double shaped = term.weight * loop_high_pass(f, settings.bandwidth);
    if (term.kind == SourceKind::control) {
        double omega = 2 * M_PI * f;
        return shaped * term.gain * term.gain * term.spectrum.at(f) / (omega * omega);
    }
    double sum = 0.0;
    double top = term.spectrum.highest();
    double low = term.spectrum.frequency.front();
    for (long k = 0;; ++k) {
        bool any = false;
        for (double alias : {k * settings.reference + f, k * settings.reference - f}) {
            if (k == 0 && alias < 0)
                continue;
            if (alias > top || alias < low)
                continue;
            any = true;
            sum += std::norm(sensitivity_transform(term.tau, term.sensitivity, alias)) *
                   term.spectrum.at(alias);
        }
        if (!any && k * settings.reference - f > top)
            break;
    }
    return shaped * sum;
}

inline JitterResult estimate_jitter(const std::vector<JitterTerm>& terms, JitterSettings settings)
{
    if (!(settings.reference > 0.0) || !(settings.bandwidth > 0.0))
        throw MeasureError("the reference frequency and the loop bandwidth must be positive");
    if (settings.to <= 0.0)
        settings.to = settings.reference / 2;
    if (!(settings.from > 0.0) || !(settings.from < settings.to))
        throw MeasureError("the band must run from a positive frequency upwards");
    if (terms.empty())
        throw MeasureError("no noise source was given");

    JitterResult result;
    for (const auto& term : terms) {
        if (term.spectrum.frequency.front() > settings.from * (1 + 1e-9) ||
            term.spectrum.highest() < settings.to * (1 - 1e-9))
            throw MeasureError("the spectrum of " + term.source + " does not cover the band");
        if (std::find(result.sources.begin(), result.sources.end(), term.source) == result.sources.end())
            result.sources.push_back(term.source);
    }

    // offsets, log-spaced, both ends included
    double decades = std::log10(settings.to / settings.from);
    int steps = std::max(2, static_cast<int>(std::ceil(decades * settings.points_per_decade)));
    for (int n = 0; n <= steps; ++n)
        result.offset.push_back(settings.from * std::pow(10.0, decades * n / steps));

    result.density.assign(result.sources.size(), std::vector<double>(result.offset.size(), 0.0));
    for (const auto& term : terms) {
        std::size_t s = std::find(result.sources.begin(), result.sources.end(), term.source) -
                        result.sources.begin();
        for (std::size_t n = 0; n < result.offset.size(); ++n)
            result.density[s][n] += term_density(term, result.offset[n], settings);
    }

    double total = 0.0;
    for (const auto& density : result.density) {
        double variance = 0.0;
        for (std::size_t n = 1; n < result.offset.size(); ++n)
            variance += 0.5 * (density[n] + density[n - 1]) * (result.offset[n] - result.offset[n - 1]);
        result.rms.push_back(std::sqrt(variance));
        total += variance;
    }
    result.total = std::sqrt(total);
    return result;
}

// Single-sideband phase noise of a clock at the reference, dBc/Hz
inline double phase_noise_dbc(double timing_density, double reference)
{
    double phase = std::pow(2 * M_PI * reference, 2) * timing_density;
    return 10 * std::log10(std::max(phase / 2, 1e-300));
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

// colvane-measure jitter SOURCES --reference HZ --bandwidth HZ [--from HZ]
// [--to HZ] [--expect NAME,...] [--table FILE] [--run TEXT]
inline void jitter_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    std::map<std::string, std::string> options;
    const std::set<std::string> known = {"reference", "bandwidth", "from", "to", "expect", "table", "run"};
    for (std::size_t i = 2; i < arguments.size(); i += 2) {
        std::string name = arguments[i];
        if (name.rfind("--", 0) != 0 || known.count(name.substr(2)) == 0)
            throw MeasureError("jitter: unknown option '" + name + "'");
        if (i + 1 >= arguments.size())
            throw MeasureError("jitter: option " + name + " needs a value");
        if (!options.emplace(name.substr(2), arguments[i + 1]).second)
            throw MeasureError("jitter: option " + name + " given twice");
    }
    auto required = [&](const std::string& name) {
        if (!options.count(name))
            throw MeasureError("jitter: option --" + name + " is required");
        return parse_number(options[name]);
    };

    JitterSettings settings;
    settings.reference = required("reference");
    settings.bandwidth = required("bandwidth");
    if (options.count("from"))
        settings.from = parse_number(options["from"]);
    if (options.count("to"))
        settings.to = parse_number(options["to"]);

    std::vector<JitterTerm> terms = read_jitter_sources(arguments[1]);
    if (options.count("expect")) {
        std::istringstream names(options["expect"]);
        std::string name;
        while (std::getline(names, name, ',')) {
            bool found = std::any_of(terms.begin(), terms.end(),
                                     [&](const JitterTerm& term) { return term.source == name; });
            if (!name.empty() && !found)
                throw MeasureError(arguments[1] + ": no term for source '" + name + "'");
        }
    }
    JitterResult result = estimate_jitter(terms, settings);

    char text[64];
    out << "note: estimate from simulated charge-kick sensitivities and .noise spectra, "
           "never from a noisy transient\n";
    for (std::size_t s = 0; s < result.sources.size(); ++s) {
        std::snprintf(text, sizeof text, "%.4f", result.rms[s] * 1e12);
        out << "rj_" << result.sources[s] << "_ps = " << text << "\n";
    }
    std::snprintf(text, sizeof text, "%.4f", result.total * 1e12);
    out << "rj_rms_ps = " << text << "\n";

    if (options.count("table")) {
        std::ofstream table(options["table"]);
        if (!table)
            throw MeasureError(options["table"] + ": cannot write");
        table << "# estimate: spine phase noise from charge-kick sensitivities and .noise, dBc/Hz\n";
        if (options.count("run"))
            table << "# run: " << options["run"] << "\n";
        std::snprintf(text, sizeof text, "%.4f ps from %g to %g Hz", result.total * 1e12,
                      settings.from, settings.to > 0 ? settings.to : settings.reference / 2);
        table << "# rj_rms: " << text << "\n";
        table << "offset_hz total";
        for (const auto& source : result.sources)
            table << " " << source;
        table << "\n";
        for (std::size_t n = 0; n < result.offset.size(); ++n) {
            double sum = 0.0;
            for (const auto& density : result.density)
                sum += density[n];
            std::snprintf(text, sizeof text, "%.6e %.3f", result.offset[n],
                          phase_noise_dbc(sum, settings.reference));
            table << text;
            for (const auto& density : result.density) {
                std::snprintf(text, sizeof text, " %.3f", phase_noise_dbc(density[n], settings.reference));
                table << text;
            }
            table << "\n";
        }
        if (!table)
            throw MeasureError(options["table"] + ": write failed");
    }
}

}  // namespace colvane
