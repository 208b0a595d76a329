#include "logic_verilated.hpp"

#include "Vulldq_logic.h"
#include "verilated.h"

namespace ulldq {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic(VerilatedContext* context, int slice)
        : model_(new Vulldq_logic{context, ("slice" + std::to_string(slice)).c_str()}) {}
    ~VerilatedLogic() override { model_->final(); }

    void eval(Pins& pins) override {
        Vulldq_logic& m = *model_;
        m.wclk = pins.wclk;
        m.rst_n = pins.rst_n;
        m.bclk_tx = pins.bclk_tx;
        m.bclk_rx = pins.bclk_rx;
        m.reg_write = pins.reg_write;
        m.reg_addr = pins.reg_addr;
        m.reg_wdata = pins.reg_wdata;
        m.tx_word = pins.tx_word;
        m.rx_byte = pins.rx_byte;
        m.eval();
        pins.reg_rdata = m.reg_rdata;
        pins.rx_word = m.rx_word;
        pins.rx_valid = m.rx_valid;
        pins.gate_en = m.gate_en;
        pins.div_rst = m.div_rst;
        pins.rate_half = m.rate_half;
        pins.odt_en = m.odt_en;
        pins.drv_oe = m.drv_oe;
        pins.ref_en = m.ref_en;
        pins.ck_en = m.ck_en;
        pins.de = m.de;
        pins.ref_even = m.ref_even;
        pins.ref_odd = m.ref_odd;
        pins.delay = m.delay;
        pins.range = m.range;
        pins.duty = m.duty;
        pins.tx_byte = m.tx_byte;
        pins.ready = m.ready;
        pins.locked = m.locked;
        pins.timeout = m.timeout;
        pins.timeout_step = m.timeout_step;
        pins.state = m.state;
    }

private:
    std::unique_ptr<Vulldq_logic> model_;
};

}  // namespace

LogicFactory verilated_logic() {
    static VerilatedContext context;
    return [](int slice) { return std::unique_ptr<Logic>(new VerilatedLogic(&context, slice)); };
}

}  // namespace ulldq
