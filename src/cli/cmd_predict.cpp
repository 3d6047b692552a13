// ebcml predict CELL --iss I --vswing V --cl C: the fitted delay model as a calculator at one point,
// with its stated error bound; only inside the fitted ranges (src/study/predict.h).
#include "cli/commands.h"
#include "cli/validators.h"
#include "study/predict.h"

namespace ebcml::cli {

void add_predict(CLI::App& app, GlobalOptions& g) {
  auto o = std::make_shared<study::PredictOptions>();
  auto* cmd = app.add_subcommand("predict", "the fitted delay model's delay and error bound at one point");
  cmd->add_option("cell", o->cell, "cell name from cells/cells.yaml")->required();
  cmd->add_option("--iss", o->iss_a, "tail current (A)")
      ->required()
      ->check(bounded(defaults::kCurrent_A))
      ->check(positive("a positive current"));
  cmd->add_option("--vswing", o->vswing_v, "differential swing (V)")
      ->required()
      ->check(bounded(defaults::kVoltage_V))
      ->check(positive("a positive swing"));
  cmd->add_option("--cl", o->cl_f, "load per side (F)")->required()->check(bounded(defaults::kCap_F));
  cmd->add_option("--corner", o->corner, "corner name");
  cmd->add_option("--arc", o->arc, "input pin or IN->OUT (default: the cell's default arc, e.g. A->Z, CK->Q)");
  cmd->callback([&g, o] {
    study::check_predict_point(*o);  // before any run
    auto ctx = open_context(g);
    study::predict(ctx, *o);
  });
}

}  // namespace ebcml::cli
