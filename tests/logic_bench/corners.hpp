// corners: the parameter sets the bench runs on, and the changes its cases make to them
#pragma once
#include <string>

#include "params.hpp"

namespace bench {

// DIR holds one folder a corner (DIR/tt, DIR/ss_hot, ...), or one set (DIR/params.txt) from
// which the five corners are made in memory (synthetic variants)
class Corners {
public:
    explicit Corners(const std::string& dir);
    const std::string& dir() const { return dir_; }
    bool synthetic() const { return synthetic_; }
    // false with the reason when the corner's folder is missing or unreadable
    bool get(const std::string& corner, model::Params& p, std::string& why) const;
    // the commit of the circuits behind the corner's measured table ("# circuits: commit
    // HASH" in the table's head); false with the reason when the folder names no table, the
    // table is unreadable or lacks the line, or the set is synthetic
    bool tables_commit(const std::string& corner, std::string& commit, std::string& why) const;

private:
    std::string dir_;
    bool synthetic_ = false;
};

// lane latency moved by k UI: the TX launch and the victim's responses k UI later
model::Params with_latency(const model::Params& p, int k);
// the data divider started one pad edge later (rx_first_edge + 1)
model::Params with_divider_start(const model::Params& p, int extra_edges);
// the monitor's demultiplexer one decision later (a_mon + 1): a forced slip
model::Params with_monitor_slip(const model::Params& p, int slip);

}  // namespace bench
