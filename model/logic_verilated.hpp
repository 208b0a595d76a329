#pragma once

#include "link.hpp"

namespace ulldq {

LogicFactory verilated_logic();

}  // namespace ulldq
