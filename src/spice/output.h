#pragma once
// Reading what ngspice printed: .meas/meas results, `echo` point lines of a sweep session,
// "Total analysis time" from rusage, and every failure class we know of. A run with a failure
// gives an error, never a number.
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ebcml::spice {

struct Failure {
  std::string cls;      // "timestep too small", "timepoint bound", "singular matrix", ...
  std::string message;  // the ngspice line that says so
  std::string context;  // the line before it (ngspice often prints the offending deck line there)
  bool generic() const { return cls == "error" || cls == "analysis aborted"; }
};

struct Point {
  int index = -1;
  std::map<std::string, double> values;
  std::vector<Failure> failures;  // non-empty: the point failed, values must not be used
  bool ok() const { return failures.empty(); }
  const Failure& main_failure() const;  // precondition: !ok()
};

struct ParsedOutput {
  std::map<std::string, double> meas;  // name = value lines (.meas, meas, print)
  std::vector<Point> points;           // POINT lines of a sweep session, in index order
  std::vector<Failure> failures;       // failures outside any point
  // The failure that best says what went wrong: the first specific one, else the first.
  const Failure* main_failure() const;
  double analysis_s = 0.0;             // sum of "Total analysis time" lines
};

// Classifies one output line; nullopt for a line that is not a failure.
std::optional<Failure> classify_line(const std::string& line);

// Incremental parser: feed lines as they arrive, so that a sweep's points can be stored as soon as
// they finish (resume after a kill).
class OutputParser {
 public:
  // Returns the point that this line completed, if any.
  std::optional<Point> feed(const std::string& line);
  ParsedOutput finish();

 private:
  ParsedOutput out_;
  std::optional<Point> open_;  // between BEGIN k and POINT k
  std::string prev_line_;
  std::string singular_;  // last "singular matrix" warning of the running analysis
};

ParsedOutput parse_output(const std::string& text);

}  // namespace ebcml::spice
