#include <cstdint>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>

#include <verilated.h>

#include "Vbringup_top.h"
#include "hebilock.h"
#include "hebilock_platform.h"

namespace {

// no case runs near this many reference cycles, so a hung wait stops here
constexpr uint64_t CYCLE_LIMIT = 20000;

VerilatedContext *context;
Vbringup_top *top;
uint64_t rising_edges;
uint64_t accesses;
uint64_t access_edge;
uint64_t start_cycle;
uint64_t release_cycle;
uint64_t outcome_cycle;
std::string problems;
int failures;

void expect(bool condition, const std::string &reason)
{
    if (!condition) {
        failures++;
        problems += "; " + reason;
    }
}

// one time slot on, counting rising reference edges
void step()
{
    bool was_high = top->clk;
    bool was_released = top->pfd_en;
    unsigned was_decided = top->locked | top->lock_lost << 1;

    if (context->gotFinish() || !top->eventsPending())
        throw std::runtime_error("the simulation ran out of events");
    context->time(top->nextTimeSlot());
    top->eval();
    if (was_high || !top->clk)
        return;

    if (++rising_edges > CYCLE_LIMIT)
        throw std::runtime_error("the case ran past its cycle limit");
    if (top->pfd_en && !was_released && release_cycle == 0)
        release_cycle = rising_edges - start_cycle;
    unsigned decided = top->locked | top->lock_lost << 1;
    if (decided && decided != was_decided && outcome_cycle == 0)
        outcome_cycle = rising_edges - start_cycle;
}

void to_falling_edge()
{
    for (;;) {
        bool was_high = top->clk;
        step();
        if (was_high && !top->clk)
            return;
    }
}

// The bus outputs are taken in the last time slot before the rising edge, where a flop samples them.
void to_rising_edge(uint16_t *data = nullptr, bool *error = nullptr)
{
    for (;;) {
        bool was_high = top->clk;
        uint16_t sampled_data = top->prdata;
        bool sampled_error = top->pslverr;
        step();
        if (!was_high && top->clk) {
            if (data)
                *data = sampled_data;
            if (error)
                *error = sampled_error;
            return;
        }
    }
}

// one APB transfer, setup and access phase
bool transfer(bool write, uint16_t address, uint16_t data, uint16_t *read)
{
    uint16_t sampled;
    bool error;

    accesses++;
    to_falling_edge();
    top->psel = 1;
    top->pwrite = write;
    top->paddr = address;
    if (write)
        top->pwdata = data;
    top->eval();

    to_falling_edge();
    top->penable = 1;
    top->eval();
    to_rising_edge(&sampled, &error);
    access_edge = rising_edges;

    to_falling_edge();
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->eval();
    if (read)
        *read = sampled;
    return error;
}

std::string plusarg(const char *name)
{
    std::string match = context->commandArgsPlusMatch((std::string(name) + "=").c_str());
    if (match.empty())
        throw std::runtime_error(std::string("no +") + name + "=");
    return match.substr(std::string(name).size() + 2);
}

unsigned modulus(unsigned ratio_code)
{
    return 8 + ratio_code;
}

std::string decimal(double number)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", number);
    return text;
}

std::string name_of(hebilock_result result)
{
    return hebilock_result_name(result);
}

void expect_result(hebilock_result result, hebilock_result wanted, const std::string &call)
{
    expect(result == wanted, call + " returned " + name_of(result) + ", not " + name_of(wanted));
}

hebilock_status read_status()
{
    hebilock_status status{};
    expect_result(hebilock_read_status(&status), HEBILOCK_OK, "hebilock_read_status");
    return status;
}

hebilock_config characterised_config()
{
    hebilock_config config;
    hebilock_default_config(&config);
    for (unsigned k = 0; k < HEBILOCK_PUMP_TABLE_COUNT; k++)
        config.pump_table[k] = (top->characterised_table[k / 2] >> (16 * (k % 2))) & 0xffff;
    return config;
}

void print_result(const std::string &name, const char *step, hebilock_result result, const hebilock_status &status)
{
    std::printf("result %s %s return %s ratio %u fraction %u mode %u band %u icp %u state %u lock_count %u release %llu "
                "outcome %llu\n",
                name.c_str(), step, hebilock_result_name(result), status.ratio_code, status.fraction, status.mode,
                status.band, status.icp, status.state, status.lock_count, static_cast<unsigned long long>(release_cycle),
                static_cast<unsigned long long>(outcome_cycle));
}

// status of a loop in lock at M + F/65536, as read and as the pins show it
void check_locked(const hebilock_status &status, unsigned ratio_code, unsigned fraction = 0)
{
    double target = HEBILOCK_LOCK_COUNT_CYCLES * (modulus(ratio_code) + fraction / 65536.0);
    unsigned mode = fraction ? HEBILOCK_MODE_FRACTIONAL : HEBILOCK_MODE_INTEGER;
    expect(status.locked && !status.lock_lost && !status.calibration_failed && !status.busy,
           "status flags locked " + std::to_string(status.locked) + " lock_lost " + std::to_string(status.lock_lost) +
           " calibration_failed " + std::to_string(status.calibration_failed) + " busy " +
           std::to_string(status.busy));
    expect(status.state == HEBILOCK_STATUS_STATE_LOCKED, "state " + std::to_string(status.state));
    expect(status.ratio_code == ratio_code, "ratio register " + std::to_string(status.ratio_code));
    expect(status.fraction == fraction && status.mode == mode,
           "fraction register " + std::to_string(status.fraction) + " mode " + std::to_string(status.mode));
    expect(!status.value_out_of_range, "value_out_of_range set");
    if (!fraction)
        expect(top->value == modulus(ratio_code) && top->phase_step == 0,
               "divider value " + std::to_string(top->value) + " phase step " + std::to_string(top->phase_step));
    else
        expect(top->value + 1 >= modulus(ratio_code) && top->value <= modulus(ratio_code) + 1,
               "divider value " + std::to_string(top->value) + " at M = " + std::to_string(modulus(ratio_code)));
    expect(top->locked, "locked output low");
    expect(status.lock_count + 2 >= target && status.lock_count <= target + 2,
           "lock count " + std::to_string(status.lock_count) + " against " + decimal(target));
    expect(status.band_count > 0 && status.gain_high_count > status.gain_low_count, "counts not read");
}

// lock still held over ten windows
void check_held()
{
    hebilock_platform_wait_cycles(10 * HEBILOCK_LOCK_WINDOW_CYCLES);
    expect_result(hebilock_check_lock(), HEBILOCK_OK, "hebilock_check_lock after ten windows");
}

hebilock_result cold_start(const std::string &name, const hebilock_config &config, unsigned ratio_code)
{
    hebilock_result result = hebilock_bring_up(&config, ratio_code);
    hebilock_status status = read_status();
    print_result(name, "bring_up", result, status);
    expect_result(result, HEBILOCK_OK, "hebilock_bring_up");
    if (result == HEBILOCK_OK)
        check_locked(status, ratio_code);
    return result;
}

void run_case(const std::string &name, const std::string &kind, unsigned ratio_code)
{
    hebilock_config config = characterised_config();
    hebilock_status status;
    hebilock_result result;

    if (kind == "cold") {
        if (cold_start(name, config, ratio_code) == HEBILOCK_OK)
            check_held();

    } else if (kind == "ratio_change") {
        unsigned second = std::stoul(plusarg("second_ratio"));
        if (cold_start(name, config, ratio_code) != HEBILOCK_OK)
            return;
        expect_result(hebilock_set_ratio(second), HEBILOCK_OK, "hebilock_set_ratio");
        hebilock_platform_wait_cycles(4 * HEBILOCK_LOCK_WINDOW_CYCLES);
        expect(top->value == modulus(ratio_code), "divider value moved before start");
        expect_result(hebilock_check_lock(), HEBILOCK_OK, "hebilock_check_lock before the new start");
        expect_result(hebilock_start(), HEBILOCK_OK, "hebilock_start");
        result = hebilock_wait_lock(HEBILOCK_LOCK_LIMIT_CYCLES);
        status = read_status();
        print_result(name, "restart", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_wait_lock after the ratio change");
        check_locked(status, second);

    } else if (kind == "fail") {
        result = hebilock_bring_up(&config, ratio_code);
        status = read_status();
        print_result(name, "bring_up", result, status);
        expect_result(result, HEBILOCK_ERROR_OUT_OF_REACH, "hebilock_bring_up");
        expect(status.calibration_failed && status.out_of_reach && !status.gain_implausible && !status.locked &&
                   !status.lock_lost && !status.busy,
               "status flags calibration_failed " + std::to_string(status.calibration_failed) + " out_of_reach " +
                   std::to_string(status.out_of_reach) + " gain_implausible " +
                   std::to_string(status.gain_implausible) + " locked " + std::to_string(status.locked) +
                   " lock_lost " + std::to_string(status.lock_lost) + " busy " + std::to_string(status.busy));
        expect(status.state == HEBILOCK_STATUS_STATE_FAILED, "state " + std::to_string(status.state));
        expect(!top->locked && !top->pfd_en, "locked or detector on after the failure");

    } else if (kind == "lock_lost") {
        if (cold_start(name, config, ratio_code) != HEBILOCK_OK)
            return;
        top->ilfd_push = 1;
        top->eval();
        start_cycle = rising_edges;
        outcome_cycle = 0;
        result = HEBILOCK_OK;
        for (unsigned window = 0; window < 10 && result == HEBILOCK_OK; window++) {
            hebilock_platform_wait_cycles(HEBILOCK_LOCK_WINDOW_CYCLES);
            result = hebilock_check_lock();
        }
        status = read_status();
        print_result(name, "after_push", result, status);
        expect_result(result, HEBILOCK_ERROR_LOCK_LOST, "hebilock_check_lock after the divider was pushed");
        expect(status.lock_lost && !status.locked && status.state == HEBILOCK_STATUS_STATE_LOST,
               "status lock_lost " + std::to_string(status.lock_lost) + " locked " + std::to_string(status.locked) +
               " state " + std::to_string(status.state));

    } else if (kind == "no_lock") {
        result = hebilock_bring_up(&config, ratio_code);
        status = read_status();
        print_result(name, "bring_up", result, status);
        expect_result(result, HEBILOCK_ERROR_LOCK_LOST, "hebilock_bring_up");
        expect(status.lock_lost && !status.locked && status.state == HEBILOCK_STATUS_STATE_LOST,
               "status lock_lost " + std::to_string(status.lock_lost) + " locked " + std::to_string(status.locked) +
               " state " + std::to_string(status.state));

    } else if (kind == "bad_ratio") {
        expect_result(hebilock_power_up(&config), HEBILOCK_OK, "hebilock_power_up");
        expect_result(hebilock_set_ratio(ratio_code), HEBILOCK_OK, "hebilock_set_ratio");
        for (unsigned code : {5u, 6u, 7u, 8u, 255u, 0xffffffffu}) {
            uint64_t before = accesses;
            expect_result(hebilock_set_ratio(code), HEBILOCK_ERROR_RATIO, "hebilock_set_ratio(" + std::to_string(code) + ")");
            expect_result(hebilock_bring_up(&config, code), HEBILOCK_ERROR_RATIO,
                          "hebilock_bring_up(" + std::to_string(code) + ")");
            expect(accesses == before, std::to_string(accesses - before) + " bus accesses for ratio code " +
                                       std::to_string(code));
        }
        status = read_status();
        expect(status.ratio_code == ratio_code, "ratio register " + std::to_string(status.ratio_code));
        expect(status.state == HEBILOCK_STATUS_STATE_IDLE && !top->en, "not idle after refused codes");
        expect_result(hebilock_start(), HEBILOCK_OK, "hebilock_start");
        result = hebilock_wait_lock(HEBILOCK_LOCK_LIMIT_CYCLES);
        status = read_status();
        print_result(name, "start", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_wait_lock");
        check_locked(status, ratio_code);

    } else if (kind == "timeout") {
        expect_result(hebilock_power_up(&config), HEBILOCK_OK, "hebilock_power_up");
        expect_result(hebilock_set_ratio(ratio_code), HEBILOCK_OK, "hebilock_set_ratio");
        expect_result(hebilock_start(), HEBILOCK_OK, "hebilock_start");
        result = hebilock_wait_lock(100);
        status = read_status();
        print_result(name, "short_wait", result, status);
        expect_result(result, HEBILOCK_ERROR_TIMEOUT, "hebilock_wait_lock(100)");
        expect(status.busy && !status.locked && !status.lock_lost && !status.calibration_failed,
               "status busy " + std::to_string(status.busy));
        result = hebilock_wait_lock(HEBILOCK_LOCK_LIMIT_CYCLES);
        status = read_status();
        print_result(name, "full_wait", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_wait_lock");
        check_locked(status, ratio_code);

    } else if (kind == "frequency") {
        uint32_t frequency = std::stoul(plusarg("frequency"));
        hebilock_plan plan{};
        expect_result(hebilock_frequency_plan(frequency, &plan), HEBILOCK_OK, "hebilock_frequency_plan");
        result = hebilock_bring_up_frequency(&config, frequency);
        status = read_status();
        print_result(name, "bring_up_frequency", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_bring_up_frequency");
        if (result == HEBILOCK_OK) {
            check_locked(status, plan.ratio - HEBILOCK_RATIO_MIN, plan.fraction);
            check_held();
        }

    } else if (kind == "bad_frequency") {
        uint32_t frequency = std::stoul(plusarg("frequency"));
        hebilock_plan plan{};
        hebilock_change change = HEBILOCK_CHANGE_IN_PLACE;
        expect_result(hebilock_frequency_plan(frequency, &plan), HEBILOCK_OK, "hebilock_frequency_plan");
        expect_result(hebilock_power_up(&config), HEBILOCK_OK, "hebilock_power_up");
        expect_result(hebilock_set_frequency(frequency), HEBILOCK_OK, "hebilock_set_frequency");
        for (uint32_t refused : {3999999u, 6000001u, 0u, 0xffffffffu}) {
            uint64_t before = accesses;
            std::string khz = "(" + std::to_string(refused) + ")";
            expect_result(hebilock_set_frequency(refused), HEBILOCK_ERROR_FREQUENCY, "hebilock_set_frequency" + khz);
            expect_result(hebilock_bring_up_frequency(&config, refused), HEBILOCK_ERROR_FREQUENCY,
                          "hebilock_bring_up_frequency" + khz);
            expect_result(hebilock_change_frequency(refused, &change), HEBILOCK_ERROR_FREQUENCY,
                          "hebilock_change_frequency" + khz);
            expect(accesses == before, std::to_string(accesses - before) + " bus accesses for " + khz + " kHz");
        }
        status = read_status();
        expect(status.ratio_code == plan.ratio - HEBILOCK_RATIO_MIN && status.fraction == plan.fraction &&
                   status.mode == HEBILOCK_MODE_FRACTIONAL,
               "registers ratio " + std::to_string(status.ratio_code) + " fraction " + std::to_string(status.fraction) +
                   " mode " + std::to_string(status.mode) + " after refused frequencies");
        expect(status.state == HEBILOCK_STATUS_STATE_IDLE && !top->en, "not idle after refused frequencies");
        expect_result(hebilock_start(), HEBILOCK_OK, "hebilock_start");
        result = hebilock_wait_lock(HEBILOCK_FRACTIONAL_LOCK_LIMIT_CYCLES);
        status = read_status();
        print_result(name, "start", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_wait_lock");
        check_locked(status, plan.ratio - HEBILOCK_RATIO_MIN, plan.fraction);

    } else if (kind == "frequency_change") {
        uint32_t first = std::stoul(plusarg("frequency"));
        uint32_t second = std::stoul(plusarg("second_frequency"));
        std::string expected = plusarg("change");
        hebilock_plan plan{};
        hebilock_change change = HEBILOCK_CHANGE_IN_PLACE;
        result = hebilock_bring_up_frequency(&config, first);
        status = read_status();
        print_result(name, "bring_up_frequency", result, status);
        expect_result(result, HEBILOCK_OK, "hebilock_bring_up_frequency");
        if (result != HEBILOCK_OK)
            return;
        expect_result(hebilock_frequency_plan(second, &plan), HEBILOCK_OK, "hebilock_frequency_plan");
        start_cycle = rising_edges;
        release_cycle = 0;
        outcome_cycle = 0;
        result = hebilock_change_frequency(second, &change);
        status = read_status();
        print_result(name, change == HEBILOCK_CHANGE_IN_PLACE ? "change_in_place" : "change_calibrated", result,
                     status);
        expect_result(result, HEBILOCK_OK, "hebilock_change_frequency");
        expect((expected == "kept") == (change == HEBILOCK_CHANGE_IN_PLACE),
               std::string("change ") + (change == HEBILOCK_CHANGE_IN_PLACE ? "in place" : "calibrated") +
                   ", expected " + expected);
        expect(expected == "kept" ? status.fraction_kept && !status.fraction_recalibrated
                                  : status.fraction_recalibrated && !status.fraction_kept,
               "status fraction_kept " + std::to_string(status.fraction_kept) + " fraction_recalibrated " +
                   std::to_string(status.fraction_recalibrated));
        if (result == HEBILOCK_OK) {
            check_locked(status, plan.ratio - HEBILOCK_RATIO_MIN, plan.fraction);
            check_held();
        }

    } else {
        throw std::runtime_error("unknown kind " + kind);
    }
}

}

extern "C" int hebilock_platform_read16(uint16_t address, uint16_t *value)
{
    return transfer(false, address, 0, value);
}

extern "C" int hebilock_platform_write16(uint16_t address, uint16_t value)
{
    bool error = transfer(true, address, value, nullptr);

    // cycles count from the edge that takes the start write
    if (address == HEBILOCK_CONTROL_ADDRESS && (value & HEBILOCK_CONTROL_START_MASK) && !error) {
        start_cycle = access_edge;
        release_cycle = 0;
        outcome_cycle = 0;
    }
    return error;
}

extern "C" void hebilock_platform_wait_cycles(uint32_t cycles)
{
    for (uint32_t k = 0; k < cycles; k++)
        to_rising_edge();
}

int main(int argc, char **argv)
{
    std::unique_ptr<VerilatedContext> owner{new VerilatedContext};
    context = owner.get();
    context->commandArgs(argc, argv);
    std::unique_ptr<Vbringup_top> model{new Vbringup_top{context}};
    top = model.get();

    std::string name;
    try {
        name = plusarg("case");
        std::string kind = plusarg("kind");
        unsigned ratio_code = std::stoul(plusarg("ratio"));

        // Reset falls from high, because the fdiv domain has no clock in reset and its flops reset only on
        // that edge. It is released between edges.
        top->rst_n = 1;
        top->eval();
        top->rst_n = 0;
        top->psel = top->penable = top->pwrite = 0;
        top->paddr = 0;
        top->pwdata = 0;
        top->ilfd_push = 0;
        top->eval();
        for (int k = 0; k < 5; k++)
            to_rising_edge();
        to_falling_edge();
        top->rst_n = 1;
        top->eval();
        for (int k = 0; k < 5; k++)
            to_rising_edge();

        run_case(name, kind, ratio_code);
    } catch (const std::exception &error) {
        std::printf("ERROR: %s: %s\n", name.c_str(), error.what());
        top->final();
        return 1;
    }

    if (failures == 0)
        std::printf("PASS %s\n", name.c_str());
    else
        std::printf("FAIL %s%s\n", name.c_str(), problems.c_str());
    top->final();
    return 0;
}
