#pragma once

#include <map>
#include <string>

namespace ulldq {

using Values = std::map<std::string, std::string>;

// Runs one case (or "all"), printing "case NAME: pass|fail: detail" lines.
// Returns 0 when every case ran, whatever its verdict, and 1 when one could not run.
int run_case(const std::string& name, const Values& values);

// Slicer-input waveform of a given victim and two neighbours, noise and jitter off
int waveform_mode(const Values& values);

// Far end of one line behind the driver's switched ends, each bit's edge
// starting on the UI grid, for the channel bench's comparison with ngspice
int ends_mode(const Values& values);

}  // namespace ulldq
