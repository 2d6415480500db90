// replay: the transistor lane's own stimulus through the model, no logic, no noise
#pragma once

namespace model {

// erdwin_model lane --params DIR --ddly D --dref R --mdly M --mref F --trim-e A --trim-o B
//                   --trim-m C --dcc K [--words 76] [--out DIR]
int lane_command(int argc, char** argv);

}  // namespace model
