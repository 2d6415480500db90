// train: bring-up of the logic on the model, then PRBS-31 with live scanning
#pragma once

namespace model {

// erdwin_model train --params DIR [--bits N] [--seed S] [--noise-mv 1] [--jitter-ps 0.5] [--out DIR]
//                    [--timeout-cycles C] [--params-b DIR --blend F] [--shift-ps S] [--bathtub-every 128]
int train_command(int argc, char** argv);

}  // namespace model
