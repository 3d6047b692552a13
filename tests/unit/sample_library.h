#pragma once
// A Library shaped like the one the characteriser writes (same cells, pins, groups, supplies), with
// table values from a simple RC shape chosen here: these feed writer / tool-check tests only, they are
// not characterisation data and never reach a shipped library.
#include "liberty/model.h"

namespace ebcml::test {

liberty::Library sample_library();

}  // namespace ebcml::test
