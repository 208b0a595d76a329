// The Verilated ulldq_logic behind the link's logic interface.
#pragma once

#include "link.hpp"

namespace ulldq {

LogicFactory verilated_logic();

}  // namespace ulldq
