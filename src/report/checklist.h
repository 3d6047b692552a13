#pragma once
// CHECKLIST.md: every cell, use-case row, CI row and planted fault of the mission, each with its
// status (met, not met, not built), the command that shows it and, unless met, the GAPS.md rows it
// points to. A row that is not met must point to a row of GAPS.md; a met row may not point to a row
// that is still there (issue 19).
#include <string>
#include <vector>

#include "report/gaps.h"

namespace ebcml::report {

struct ChecklistRow {
  std::string id;       // C1, C2, ...
  std::string area;     // cell, use case 1, ..., next release, CI
  std::string item;
  std::string status;   // met, not met, not built
  std::string command;
  std::vector<std::string> gaps;  // GAPS.md ids ("G4, G23"); empty for "-"
  int line = 0;         // of the file, for messages
};

// Reads the table of CHECKLIST.md; throws Error naming the file and line on a malformed row, an
// unknown status or a repeated id.
std::vector<ChecklistRow> load_checklist(const std::string& path);
std::string default_checklist_path();  // <project>/CHECKLIST.md

// One line per disagreement between the checklist and GAPS.md: a row that is not met and points
// to no row, a row pointing to an id GAPS.md does not hold, a met row pointing to a row still there.
std::vector<std::string> checklist_problems(const std::vector<ChecklistRow>& rows, const std::vector<Gap>& gaps,
                                            const std::string& checklist_path = "CHECKLIST.md");

}  // namespace ebcml::report
