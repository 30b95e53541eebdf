#pragma once
#include <string>

namespace hop {

// the .subckt ... .ends text of one cell from the kit's sg13g2_stdcell.spice; an absent cell throws
std::string kit_cell_netlist(const std::string& cell);

// .lib and .temp lines of a corner (typ, slow, fast) for a deck run beside the kit's .spiceinit
std::string kit_model_header(const std::string& corner);

}  // namespace hop
