// sar_cal around a behavioural receiver, in Verilator

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vsar_cal.h"
#include "verilated.h"

namespace {

// Calibration sequence, in rising edges after reset release
constexpr int MidCode = 32;
constexpr int Bits = 6;
constexpr int SyncCycles = 2;
constexpr int SettleCycles = 32;
constexpr int BitCycles = 5;
constexpr int FinishCycles = 2;
constexpr int FirstTrialEdge = SyncCycles + SettleCycles + 1;
constexpr int CyclesToDone = SyncCycles + SettleCycles + Bits * BitCycles + FinishCycles;
constexpr int CycleLimit = 100;
constexpr int CyclesRun = 120;

// Bench size
constexpr std::uint64_t Seed = 1;
constexpr int Calibrations = 4000;
constexpr int ResetHoldCycles = 3;
constexpr int ExamplesShown = 5;

// Receiver
constexpr double StepAmps = 0.4e-6;
constexpr double HalfStepAmps = 0.2e-6;
constexpr double TransimpedanceOhms = 38e3;
constexpr double SystematicOffsetAmps = 6e-6;
constexpr double RandomOffsetSigmaAmps = 1e-6;
constexpr double BitErrorSigma = 0.005;
constexpr double ComparatorOffsetSigmaVolts = 1.75e-3;
constexpr double NoiseSigmaLowVolts = 2e-3;
constexpr double NoiseSigmaHighVolts = 3e-3;
constexpr int SettleDelayCycles = 2;

// The transforms are our own so that a seed gives the same draws with every C++ library.
class Random {
public:
    explicit Random(std::uint64_t seed) : engine_(seed) {}

    double uniform() { return static_cast<double>(engine_() >> 11) * 0x1.0p-53; }

    double uniform(double low, double high) { return low + (high - low) * uniform(); }

    double gaussian(double sigma) {
        const double radius = std::sqrt(-2.0 * std::log(1.0 - uniform()));
        return sigma * radius * std::cos(2.0 * M_PI * uniform());
    }

private:
    std::mt19937_64 engine_;
};

struct Outputs {
    int trim;
    bool search;
    bool cmp_en;
    bool cal_done;

    bool operator==(const Outputs& other) const {
        return trim == other.trim && search == other.search && cmp_en == other.cmp_en
               && cal_done == other.cal_done;
    }
    bool operator!=(const Outputs& other) const { return !(*this == other); }

    std::string text() const {
        std::string bits;
        for (int bit = Bits - 1; bit >= 0; --bit) bits += (trim >> bit & 1) ? '1' : '0';
        return "trim " + bits + " search " + std::to_string(search) + " cmp_en "
               + std::to_string(cmp_en) + " cal_done " + std::to_string(cal_done);
    }
};

constexpr Outputs ResetOutputs{MidCode, true, false, false};

struct Receiver {
    double offset_amps;
    double bit_amps[Bits];
    double comparator_offset_volts;
    double noise_sigma_volts;

    static Receiver draw(Random& random) {
        Receiver receiver;
        receiver.offset_amps = random.uniform(-SystematicOffsetAmps, SystematicOffsetAmps)
                               + random.gaussian(RandomOffsetSigmaAmps);
        for (int bit = 0; bit < Bits; ++bit)
            receiver.bit_amps[bit] = StepAmps * (1 << bit) * (1.0 + random.gaussian(BitErrorSigma));
        receiver.comparator_offset_volts = random.gaussian(ComparatorOffsetSigmaVolts);
        receiver.noise_sigma_volts = random.uniform(NoiseSigmaLowVolts, NoiseSigmaHighVolts);
        return receiver;
    }

    // A higher code lowers the output, and the half-step cell pulls against it
    // while search is high. The comparator offset is referred to its input.
    double comparator_volts(int code, bool search) const {
        double dac_amps = -31.5 * StepAmps;
        for (int bit = 0; bit < Bits; ++bit)
            if (code >> bit & 1) dac_amps += bit_amps[bit];
        const double half_step_amps = search ? HalfStepAmps : 0.0;
        return TransimpedanceOhms * (offset_amps - dac_amps + half_step_amps)
               + comparator_offset_volts;
    }

    // The code that a search without noise reaches on this receiver. The nearest
    // code to zero residual would also charge the logic with the comparator
    // offset and the DAC errors, which it can't see.
    int noiseless_search() const {
        int code = 0;
        for (int bit = Bits - 1; bit >= 0; --bit) {
            const int trial = code | 1 << bit;
            if (comparator_volts(trial, true) > 0) code = trial;
        }
        return code;
    }
};

// The calibration as specified, fed with the decision that sar_cal reads at each edge
class Sequence {
public:
    Outputs after_edge(int edge, bool decision) {
        const int trial_edge = edge - FirstTrialEdge;
        if (trial_edge >= 0 && trial_edge < Bits * BitCycles) {
            const int bit = Bits - 1 - trial_edge / BitCycles;
            switch (trial_edge % BitCycles) {
            case 1:
                outputs_.cmp_en = true;
                break;
            case 2:
            case 3:
                votes_ += decision;
                break;
            case 4:
                votes_ += decision;
                outputs_.cmp_en = false;
                if (votes_ < 2) outputs_.trim &= ~(1 << bit);
                votes_ = 0;
                if (bit > 0)
                    outputs_.trim |= 1 << (bit - 1);
                else
                    outputs_.search = false;
                break;
            default:
                break;
            }
        }
        if (edge == CyclesToDone) outputs_.cal_done = true;
        return outputs_;
    }

private:
    Outputs outputs_ = ResetOutputs;
    int votes_ = 0;
};

class Bench {
public:
    explicit Bench(VerilatedContext* context) : dut_(new Vsar_cal{context}) {
        dut_->clk = 0;
        dut_->rst_n = 1;
        dut_->cmp = 0;
        dut_->eval();
        for (Outputs& seen : seen_) seen = outputs();
    }

    ~Bench() { dut_->final(); }

    void use(const Receiver& receiver) { receiver_ = receiver; }

    void reset(bool asserted) {
        dut_->rst_n = !asserted;
        dut_->eval();
    }

    bool decision() const { return dut_->cmp; }

    Outputs outputs() const {
        return {dut_->trim, dut_->search != 0, dut_->cmp_en != 0, dut_->cal_done != 0};
    }

    void rise() {
        for (int cycle = SettleDelayCycles - 1; cycle > 0; --cycle) seen_[cycle] = seen_[cycle - 1];
        seen_[0] = outputs();
        dut_->clk = 1;
        dut_->eval();
    }

    // The comparator evaluates while clk is low and sees the code set two cycles
    // before, so a code read too early gives the old output. Its latch holds
    // while cmp_en is low. Returns false when it evaluated before the code and
    // search had been steady for two cycles.
    bool fall(Random& random) {
        dut_->clk = 0;
        dut_->eval();
        if (!dut_->cmp_en) return true;

        const Outputs& settled = seen_[SettleDelayCycles - 1];
        bool steady = same_drive(outputs(), settled);
        for (int cycle = 0; cycle < SettleDelayCycles - 1; ++cycle)
            steady = steady && same_drive(seen_[cycle], settled);

        const double volts = receiver_.comparator_volts(settled.trim, settled.search)
                             + random.gaussian(receiver_.noise_sigma_volts);
        dut_->cmp = volts > 0;
        dut_->eval();
        return steady;
    }

private:
    static bool same_drive(const Outputs& one, const Outputs& other) {
        return one.trim == other.trim && one.search == other.search;
    }

    std::unique_ptr<Vsar_cal> dut_;
    Receiver receiver_{};
    Outputs seen_[SettleDelayCycles];
};

class Failures {
public:
    void add(const std::string& kind, const std::string& example) {
        if (!counts_.count(kind)) kinds_.push_back(kind);
        if (counts_[kind]++ < ExamplesShown) examples_[kind].push_back(example);
        ++total_;
    }

    int total() const { return total_; }

    void print() const {
        for (const std::string& kind : kinds_) {
            std::printf("%s, %d times\n", kind.c_str(), counts_.at(kind));
            for (const std::string& example : examples_.at(kind))
                std::printf("  %s\n", example.c_str());
        }
    }

private:
    std::vector<std::string> kinds_;
    std::map<std::string, int> counts_;
    std::map<std::string, std::vector<std::string>> examples_;
    int total_ = 0;
};

struct Tally {
    int calibrations = 0;
    int equal = 0;
    int one_step = 0;
    int further = 0;
};

// A position counts half cycles from release: 2e - 2 is the low phase before
// edge e and 2e - 1 the high phase after it.
std::string position_text(int position) {
    const int edge = position / 2 + 1;
    return position % 2 ? "in the high phase after edge " + std::to_string(edge)
                        : "in the low phase before edge " + std::to_string(edge);
}

// Reset asserted in either clock phase and held for a few cycles, ending with clk low
void hold_reset(Bench& bench, Random& random, bool clock_high, const std::string& label,
                Failures& failures) {
    bench.reset(true);
    std::string wrong;
    if (bench.outputs() != ResetOutputs) wrong = "as reset is asserted, " + bench.outputs().text();
    if (clock_high) {
        bench.fall(random);
        if (wrong.empty() && bench.outputs() != ResetOutputs)
            wrong = "on the next falling edge, " + bench.outputs().text();
    }
    for (int cycle = 1; cycle <= ResetHoldCycles; ++cycle) {
        bench.rise();
        if (wrong.empty() && bench.outputs() != ResetOutputs)
            wrong = "at edge " + std::to_string(cycle) + " of reset, " + bench.outputs().text();
        bench.fall(random);
    }
    if (!wrong.empty()) failures.add("outputs not at their reset values during reset", label + ": " + wrong);
}

// One calibration from release with clk low. A reset at the given position
// ends it early and is checked there, with the sequence up to it.
void calibrate(Bench& bench, Random& random, const Receiver& receiver, const std::string& label,
               Failures& failures, Tally& tally, int reset_position = -1) {
    bench.use(receiver);
    bench.reset(false);

    Sequence sequence;
    std::string difference;
    int unsettled_edge = 0;
    int done_edge = 0;
    int final_code = 0;
    bool interrupted = false;

    for (int edge = 1; edge <= CyclesRun; ++edge) {
        if (reset_position == 2 * edge - 2) {
            hold_reset(bench, random, false, label, failures);
            interrupted = true;
            break;
        }

        const bool decision = bench.decision();
        bench.rise();
        const Outputs expected = sequence.after_edge(edge, decision);
        if (difference.empty() && bench.outputs() != expected)
            difference = "after edge " + std::to_string(edge) + ", " + bench.outputs().text()
                         + " against " + expected.text();
        if (!done_edge && bench.outputs().cal_done) {
            done_edge = edge;
            final_code = bench.outputs().trim;
        }

        if (reset_position == 2 * edge - 1) {
            hold_reset(bench, random, true, label, failures);
            interrupted = true;
            break;
        }

        if (!bench.fall(random) && !unsettled_edge) unsettled_edge = edge;
        if (difference.empty() && bench.outputs() != expected)
            difference = "on the falling edge after edge " + std::to_string(edge) + ", "
                         + bench.outputs().text() + " against " + expected.text();
    }

    if (!difference.empty())
        failures.add("outputs differ from the specified sequence", label + ": " + difference);
    if (unsettled_edge)
        failures.add("comparator enabled less than two cycles after the code changed",
                     label + ": in the low phase after edge " + std::to_string(unsettled_edge));

    if (interrupted) return;
    if (!done_edge) {
        failures.add("cal_done never rose", label);
        return;
    }
    if (done_edge > CycleLimit)
        failures.add("cal_done later than " + std::to_string(CycleLimit) + " cycles after release",
                     label + ": at edge " + std::to_string(done_edge));

    const int ideal = receiver.noiseless_search();
    const int distance = std::abs(final_code - ideal);
    ++tally.calibrations;
    if (distance == 0)
        ++tally.equal;
    else if (distance == 1)
        ++tally.one_step;
    else
        ++tally.further;
    if (distance > 1)
        failures.add("final code more than one step from the noiseless search",
                     label + ": code " + std::to_string(final_code) + " against "
                         + std::to_string(ideal));
}

}  // namespace

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->randReset(2);
    context->randSeed(static_cast<int>(Seed));
    context->commandArgs(argc, argv);

    Bench bench(context.get());
    Random random(Seed);
    Failures failures;
    Tally tally;

    // power-up state is random
    hold_reset(bench, random, false, "power-up", failures);

    for (int index = 1; index <= Calibrations; ++index) {
        const std::string label = "calibration " + std::to_string(index);
        calibrate(bench, random, Receiver::draw(random), label, failures, tally);
        hold_reset(bench, random, false, "reset after " + label, failures);
    }

    // reset in every half cycle from release to cal_done, then a whole calibration
    const int last_position = 2 * CyclesToDone + 1;
    for (int position = 0; position <= last_position; ++position) {
        const std::string label = "reset " + position_text(position);
        const Receiver receiver = Receiver::draw(random);
        calibrate(bench, random, receiver, label, failures, tally, position);
        calibrate(bench, random, receiver, "calibration after the " + label, failures, tally);
        hold_reset(bench, random, false, "reset after the calibration after the " + label, failures);
    }

    std::printf("%d calibrations, then %d with a reset during the search\n", Calibrations,
                last_position + 1);
    std::printf("final code against the noiseless search in %d calibrations: %d equal, "
                "%d one step away, %d further\n",
                tally.calibrations, tally.equal, tally.one_step, tally.further);
    failures.print();
    std::printf("failures = %d\n", failures.total());
    return 0;
}
