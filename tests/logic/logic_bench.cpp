#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vraplock_ctrl.h"
#include "verilated.h"

namespace {

const int codes = 64;
const double gate_clear_delay = 0.8;   // 25 ns in REF periods
const double down_cycles = 40.0;

struct Case {
    int id = 0;
    double duty = 0.5;
    double phase = 0.0;
    double en_lead = 0.5;
    int low_cycles = 4;
    std::vector<double> ratios;
};

struct Ring {
    bool running = false;
    double t0 = 0.0, p0 = 0.0, rate = 0.0, duty = 0.5;
    double next_rise = 0.0, next_fall = 0.0;   // phases of the next edges

    double phase(double t) const { return p0 + rate * (t - t0); }
    double time_of(double target) const {
        return rate > 0.0 ? t0 + (target - p0) / rate : INFINITY;
    }
    void start(double t, double phase0, double new_rate, double new_duty) {
        running = true;
        t0 = t;
        p0 = phase0;
        rate = new_rate;
        duty = new_duty;
        next_rise = std::floor(p0) + 1.0;
        next_fall = std::floor(p0 - duty) + 1.0 + duty;
    }
    void retune(double t, double new_rate) {
        p0 = phase(t);
        t0 = t;
        rate = new_rate;
    }
};

class Bench {
public:
    Bench() : context(new VerilatedContext), top(new Vraplock_ctrl(context.get())) {
        top->ref_clk = 1;   // rising edges fall on whole REF periods
        top->en = 0;
        top->cnt = 0;
        top->oeq = 0;
        top->eval();
        remember();
    }

    void run_case(const Case &c, std::ostream &out, int horizon) {
        current = &c;
        const double base = std::ceil(now) + c.low_cycles;
        origin = base;
        log.str("");
        ready_cycle = pre_cycle = oe_cycle = pd_fall_cycle = -1.0;

        advance(base - c.en_lead);
        top->en = 1;
        settle();
        log << " " << now - origin << ":" << int(top->trim);
        advance(base + horizon);
        const int final_trim = top->trim;
        const int final_cal_ok = top->cal_ok;

        advance(base + horizon + 0.3);
        top->en = 0;
        settle();
        advance(base + horizon + 0.3 + down_cycles);
        const bool down = top->pd && !top->pre && !top->inj_en && !top->oe && !top->ready &&
                          !top->cal_ok && !top->oeq;

        out << "result " << c.id << " code " << final_trim << " cal_ok " << final_cal_ok
            << " ready " << ready_cycle << " pd_fall " << pd_fall_cycle << " pre " << pre_cycle
            << " oe " << oe_cycle << " down " << (down ? 1 : 0) << " trims" << log.str() << "\n";
        current = nullptr;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vraplock_ctrl> top;
    const Case *current = nullptr;
    double now = 0.0, origin = 0.0;
    Ring ring;
    bool level = false, g1 = false, g2 = false, gate = false, clear = false;
    double clear_at = INFINITY;
    int last_trim = 0, last_pd = 1, last_pre = 0, last_oe = 0, last_ready = 0;
    double ready_cycle, pre_cycle, oe_cycle, pd_fall_cycle;
    std::ostringstream log;

    void remember() {
        last_trim = top->trim;
        last_pd = top->pd;
        last_pre = top->pre;
        last_oe = top->oe;
        last_ready = top->ready;
    }

    // inputs from the ring and the gate, then the outputs' effects on them
    void settle() {
        top->cnt = level && !gate;
        top->oeq = gate;
        top->eval();
        const double cycle = now - origin;
        if (top->trim != last_trim && current) {
            log << " " << cycle << ":" << int(top->trim);
            if (ring.running) ring.retune(now, current->ratios[top->trim]);
        }
        if (!top->pd && last_pd && current) {
            pd_fall_cycle = cycle;
            ring.start(now, current->phase, current->ratios[top->trim], current->duty);
            double frac = current->phase - std::floor(current->phase);
            level = frac < current->duty;
        }
        if (top->pd && !last_pd) {
            ring.running = false;
            level = false;
            g1 = g2 = gate = false;
        }
        if (top->pre && !last_pre && pre_cycle < 0) pre_cycle = cycle;
        if (top->oe && !last_oe && oe_cycle < 0) oe_cycle = cycle;
        if (!top->oe && last_oe) clear_at = now + gate_clear_delay;
        if (top->oe) {
            clear = false;
            clear_at = INFINITY;
        }
        if (top->ready && !last_ready && ready_cycle < 0) ready_cycle = cycle;
        const bool changed = top->pd != last_pd && top->pd;
        remember();
        if (changed || top->cnt != (level && !gate) || top->oeq != gate) settle();
    }

    void advance(double stop) {
        for (;;) {
            const double next_ref = std::floor(now * 2.0 + 1.0) / 2.0;
            double next = next_ref;
            int what = 0;
            if (ring.running) {
                const double rise = ring.time_of(ring.next_rise);
                const double fall = ring.time_of(ring.next_fall);
                if (rise < next) { next = rise; what = 1; }
                if (fall < next) { next = fall; what = 2; }
            }
            if (clear_at < next) { next = clear_at; what = 3; }
            if (next > stop) {
                now = stop;
                return;
            }
            now = next;
            switch (what) {
            case 0:
                top->ref_clk = !top->ref_clk;
                break;
            case 1:
                ring.next_rise += 1.0;
                level = true;
                if (clear || top->pd) {
                    g1 = g2 = gate = false;
                } else {
                    gate = g2;
                    g2 = g1;
                    g1 = top->oe;
                }
                break;
            case 2:
                ring.next_fall += 1.0;
                level = false;
                break;
            case 3:
                clear_at = INFINITY;
                clear = true;
                g1 = g2 = gate = false;
                break;
            }
            settle();
        }
    }
};

bool read_cases(const char *path, std::vector<Case> &cases, int &horizon) {
    std::ifstream in(path);
    if (!in) {
        std::cerr << path << ": cannot open\n";
        return false;
    }
    std::string word;
    int count = 0;
    if (!(in >> word >> count >> horizon) || word != "cases" || count <= 0 || horizon <= 0) {
        std::cerr << path << ": no header line\n";
        return false;
    }
    for (int i = 0; i < count; ++i) {
        Case c;
        if (!(in >> word >> c.id >> c.duty >> c.phase >> c.en_lead >> c.low_cycles) ||
            word != "case") {
            std::cerr << path << ": case " << i << " is garbled\n";
            return false;
        }
        c.ratios.resize(codes);
        for (int k = 0; k < codes; ++k) {
            if (!(in >> c.ratios[k])) {
                std::cerr << path << ": case " << c.id << " has fewer than 64 ratios\n";
                return false;
            }
        }
        cases.push_back(c);
    }
    return true;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3) {
        std::cerr << "usage: logic_bench CASES RESULTS\n";
        return 2;
    }
    std::vector<Case> cases;
    int horizon = 0;
    if (!read_cases(argv[1], cases, horizon)) return 1;
    std::ofstream out(argv[2]);
    if (!out) {
        std::cerr << argv[2] << ": cannot write\n";
        return 1;
    }
    out.precision(17);
    Bench bench;
    for (const Case &c : cases) bench.run_case(c, out, horizon);
    out << "end " << cases.size() << "\n";
    return out.good() ? 0 : 1;
}
