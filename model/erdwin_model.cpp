// erdwin_model: the link model of erdwin-scan, bit by bit around the Verilated logic.
//   erdwin_model train --params DIR [--bits N] [--seed S] [--noise-mv 1] [--jitter-ps 0.5] [--out DIR]
//   erdwin_model lane --params DIR --ddly D --dref R --mdly M --mref F --trim-e A --trim-o B --trim-m C --dcc K
//                      [--words 76]
#include <cstdio>
#include <exception>
#include <string>

#include "replay.hpp"
#ifndef MODEL_NO_LOGIC
#include "train.hpp"
#endif

int main(int argc, char** argv) {
    std::string cmd = argc > 1 ? argv[1] : "";
    try {
        if (cmd == "lane") return model::lane_command(argc, argv);
#ifndef MODEL_NO_LOGIC
        if (cmd == "train") return model::train_command(argc, argv);
#endif
        std::fprintf(stderr, "usage: erdwin_model train|lane --params DIR ...\n");
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "erdwin_model: %s\n", e.what());
        return 1;
    }
}
