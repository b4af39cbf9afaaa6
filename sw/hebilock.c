#include "hebilock.h"

#include "hebilock_platform.h"

static const uint16_t default_pump_table[HEBILOCK_PUMP_TABLE_COUNT] = HEBILOCK_PUMP_TABLE_RESET;

static unsigned field(uint16_t value, uint16_t mask, unsigned lsb)
{
    return (unsigned)((value & mask) >> lsb);
}

static hebilock_result write_register(uint16_t address, uint16_t value)
{
    return hebilock_platform_write16(address, value) ? HEBILOCK_ERROR_BUS : HEBILOCK_OK;
}

static hebilock_result read_register(uint16_t address, uint16_t *value)
{
    return hebilock_platform_read16(address, value) ? HEBILOCK_ERROR_BUS : HEBILOCK_OK;
}

static hebilock_result write_verified(uint16_t address, uint16_t value)
{
    uint16_t read_back;
    hebilock_result result = write_register(address, value);

    if (result == HEBILOCK_OK)
        result = read_register(address, &read_back);
    if (result == HEBILOCK_OK && read_back != value)
        result = HEBILOCK_ERROR_READBACK;
    return result;
}

/* outcome of a calibration from its status word */
static hebilock_result outcome(uint16_t status)
{
    if (status & HEBILOCK_STATUS_CALIBRATION_FAILED_MASK) {
        if (status & HEBILOCK_STATUS_OUT_OF_REACH_MASK)
            return HEBILOCK_ERROR_OUT_OF_REACH;
        if (status & HEBILOCK_STATUS_GAIN_IMPLAUSIBLE_MASK)
            return HEBILOCK_ERROR_GAIN_IMPLAUSIBLE;
        return HEBILOCK_ERROR_CALIBRATION;
    }
    if (status & HEBILOCK_STATUS_LOCK_LOST_MASK)
        return HEBILOCK_ERROR_LOCK_LOST;
    if (status & HEBILOCK_STATUS_LOCKED_MASK)
        return HEBILOCK_OK;
    return HEBILOCK_ERROR_NOT_LOCKED;
}

void hebilock_default_config(struct hebilock_config *config)
{
    unsigned k;

    for (k = 0; k < HEBILOCK_PUMP_TABLE_COUNT; k++)
        config->pump_table[k] = default_pump_table[k];
    config->trim_constant = HEBILOCK_TRIM_CONSTANT_RESET;
    config->gain_curvature = (uint8_t)HEBILOCK_GAIN_CURVATURE_RESET;
}

hebilock_result hebilock_power_up(const struct hebilock_config *config)
{
    hebilock_result result = HEBILOCK_OK;
    unsigned k;

    for (k = 0; k < HEBILOCK_PUMP_TABLE_COUNT && result == HEBILOCK_OK; k++)
        result = write_verified((uint16_t)(HEBILOCK_PUMP_TABLE_ADDRESS + k * HEBILOCK_PUMP_TABLE_STRIDE),
                                config->pump_table[k]);
    if (result == HEBILOCK_OK)
        result = write_verified(HEBILOCK_TRIM_CONSTANT_ADDRESS, config->trim_constant);
    if (result == HEBILOCK_OK)
        result = write_verified(HEBILOCK_GAIN_CURVATURE_ADDRESS, config->gain_curvature);
    return result;
}

/* ratio code and mode, keeping hold_trims */
static hebilock_result write_ratio(unsigned ratio_code, unsigned mode)
{
    uint16_t ratio;
    hebilock_result result = read_register(HEBILOCK_RATIO_ADDRESS, &ratio);

    if (result == HEBILOCK_OK)
        result = write_verified(HEBILOCK_RATIO_ADDRESS,
                                (uint16_t)((ratio & HEBILOCK_RATIO_HOLD_TRIMS_MASK) |
                                           ratio_code << HEBILOCK_RATIO_CODE_LSB | mode << HEBILOCK_RATIO_MODE_LSB));
    return result;
}

hebilock_result hebilock_set_ratio(unsigned ratio_code)
{
    if (ratio_code > HEBILOCK_RATIO_CODE_MAX)
        return HEBILOCK_ERROR_RATIO;
    return write_ratio(ratio_code, HEBILOCK_MODE_INTEGER);
}

hebilock_result hebilock_start(void)
{
    return write_register(HEBILOCK_CONTROL_ADDRESS, HEBILOCK_CONTROL_START_MASK);
}

hebilock_result hebilock_wait_lock(uint32_t limit_cycles)
{
    uint32_t waited = 0;
    uint32_t step;
    uint16_t status;
    hebilock_result result;

    for (;;) {
        if (read_register(HEBILOCK_STATUS_ADDRESS, &status) != HEBILOCK_OK)
            return HEBILOCK_ERROR_BUS;
        result = outcome(status);
        if (result != HEBILOCK_ERROR_NOT_LOCKED)
            return result;
        if (waited >= limit_cycles)
            return HEBILOCK_ERROR_TIMEOUT;

        step = limit_cycles - waited < HEBILOCK_POLL_CYCLES ? limit_cycles - waited : HEBILOCK_POLL_CYCLES;
        hebilock_platform_wait_cycles(step);
        waited += step;
    }
}

hebilock_result hebilock_read_status(struct hebilock_status *status)
{
    static const uint16_t addresses[] = {
        HEBILOCK_STATUS_ADDRESS, HEBILOCK_RATIO_ADDRESS, HEBILOCK_CODES_ADDRESS, HEBILOCK_BAND_COUNT_ADDRESS,
        HEBILOCK_GAIN_LOW_COUNT_ADDRESS, HEBILOCK_GAIN_HIGH_COUNT_ADDRESS, HEBILOCK_LOCK_COUNT_ADDRESS,
        HEBILOCK_FRACTION_ADDRESS
    };
    uint16_t values[sizeof addresses / sizeof addresses[0]];
    unsigned k;

    for (k = 0; k < sizeof addresses / sizeof addresses[0]; k++)
        if (read_register(addresses[k], &values[k]) != HEBILOCK_OK)
            return HEBILOCK_ERROR_BUS;

    status->locked = field(values[0], HEBILOCK_STATUS_LOCKED_MASK, HEBILOCK_STATUS_LOCKED_LSB);
    status->lock_lost = field(values[0], HEBILOCK_STATUS_LOCK_LOST_MASK, HEBILOCK_STATUS_LOCK_LOST_LSB);
    status->calibration_failed = field(values[0], HEBILOCK_STATUS_CALIBRATION_FAILED_MASK,
                                       HEBILOCK_STATUS_CALIBRATION_FAILED_LSB);
    status->busy = field(values[0], HEBILOCK_STATUS_BUSY_MASK, HEBILOCK_STATUS_BUSY_LSB);
    status->gain_implausible = field(values[0], HEBILOCK_STATUS_GAIN_IMPLAUSIBLE_MASK,
                                     HEBILOCK_STATUS_GAIN_IMPLAUSIBLE_LSB);
    status->out_of_reach = field(values[0], HEBILOCK_STATUS_OUT_OF_REACH_MASK, HEBILOCK_STATUS_OUT_OF_REACH_LSB);
    status->value_out_of_range = field(values[0], HEBILOCK_STATUS_VALUE_OUT_OF_RANGE_MASK,
                                       HEBILOCK_STATUS_VALUE_OUT_OF_RANGE_LSB);
    status->fraction_kept = field(values[0], HEBILOCK_STATUS_FRACTION_KEPT_MASK, HEBILOCK_STATUS_FRACTION_KEPT_LSB);
    status->fraction_recalibrated = field(values[0], HEBILOCK_STATUS_FRACTION_RECALIBRATED_MASK,
                                          HEBILOCK_STATUS_FRACTION_RECALIBRATED_LSB);
    status->state = field(values[0], HEBILOCK_STATUS_STATE_MASK, HEBILOCK_STATUS_STATE_LSB);
    status->ratio_code = field(values[1], HEBILOCK_RATIO_CODE_MASK, HEBILOCK_RATIO_CODE_LSB);
    status->mode = field(values[1], HEBILOCK_RATIO_MODE_MASK, HEBILOCK_RATIO_MODE_LSB);
    status->band = field(values[2], HEBILOCK_CODES_BAND_MASK, HEBILOCK_CODES_BAND_LSB);
    status->icp = field(values[2], HEBILOCK_CODES_ICP_MASK, HEBILOCK_CODES_ICP_LSB);
    status->band_count = (uint16_t)field(values[3], HEBILOCK_BAND_COUNT_COUNT_MASK, HEBILOCK_BAND_COUNT_COUNT_LSB);
    status->gain_low_count = (uint16_t)field(values[4], HEBILOCK_GAIN_LOW_COUNT_COUNT_MASK,
                                             HEBILOCK_GAIN_LOW_COUNT_COUNT_LSB);
    status->gain_high_count = (uint16_t)field(values[5], HEBILOCK_GAIN_HIGH_COUNT_COUNT_MASK,
                                              HEBILOCK_GAIN_HIGH_COUNT_COUNT_LSB);
    status->lock_count = (uint16_t)field(values[6], HEBILOCK_LOCK_COUNT_COUNT_MASK, HEBILOCK_LOCK_COUNT_COUNT_LSB);
    status->fraction = field(values[7], HEBILOCK_FRACTION_VALUE_MASK, HEBILOCK_FRACTION_VALUE_LSB);
    return HEBILOCK_OK;
}

hebilock_result hebilock_check_lock(void)
{
    uint16_t status;

    if (read_register(HEBILOCK_STATUS_ADDRESS, &status) != HEBILOCK_OK)
        return HEBILOCK_ERROR_BUS;
    return outcome(status);
}

hebilock_result hebilock_bring_up(const struct hebilock_config *config, unsigned ratio_code)
{
    hebilock_result result;

    /* the ratio is checked before any access */
    if (ratio_code > HEBILOCK_RATIO_CODE_MAX)
        return HEBILOCK_ERROR_RATIO;

    result = hebilock_power_up(config);
    if (result == HEBILOCK_OK)
        result = hebilock_set_ratio(ratio_code);
    if (result == HEBILOCK_OK)
        result = hebilock_start();
    if (result == HEBILOCK_OK)
        result = hebilock_wait_lock(HEBILOCK_LOCK_LIMIT_CYCLES);
    return result;
}

hebilock_result hebilock_frequency_plan(uint32_t frequency_khz, struct hebilock_plan *plan)
{
    const uint64_t step_khz = 2u * (uint64_t)HEBILOCK_REFERENCE_KHZ;
    uint64_t steps;

    if (frequency_khz < HEBILOCK_FREQUENCY_MIN_KHZ || frequency_khz > HEBILOCK_FREQUENCY_MAX_KHZ)
        return HEBILOCK_ERROR_FREQUENCY;

    /* Round M and F as one number, so that an F rounded up to 65536 carries into M. */
    steps = (((uint64_t)frequency_khz << HEBILOCK_FRACTION_BITS) + step_khz / 2u) / step_khz;
    plan->ratio = (unsigned)(steps >> HEBILOCK_FRACTION_BITS);
    plan->fraction = (unsigned)(steps & ((1u << HEBILOCK_FRACTION_BITS) - 1u));
    return HEBILOCK_OK;
}

hebilock_result hebilock_set_frequency(uint32_t frequency_khz)
{
    struct hebilock_plan plan;
    hebilock_result result = hebilock_frequency_plan(frequency_khz, &plan);

    if (result != HEBILOCK_OK)
        return result;

    /* Run F = 0 in integer mode, where the modulator stays still. */
    result = write_ratio(plan.ratio - HEBILOCK_RATIO_MIN,
                         plan.fraction ? HEBILOCK_MODE_FRACTIONAL : HEBILOCK_MODE_INTEGER);
    if (result == HEBILOCK_OK)
        result = write_verified(HEBILOCK_FRACTION_ADDRESS, (uint16_t)(plan.fraction << HEBILOCK_FRACTION_VALUE_LSB));
    return result;
}

hebilock_result hebilock_bring_up_frequency(const struct hebilock_config *config, uint32_t frequency_khz)
{
    struct hebilock_plan plan;
    hebilock_result result = hebilock_frequency_plan(frequency_khz, &plan);

    if (result == HEBILOCK_OK)
        result = hebilock_power_up(config);
    if (result == HEBILOCK_OK)
        result = hebilock_set_frequency(frequency_khz);
    if (result == HEBILOCK_OK)
        result = hebilock_start();
    if (result == HEBILOCK_OK)
        result = hebilock_wait_lock(HEBILOCK_FRACTIONAL_LOCK_LIMIT_CYCLES);
    return result;
}

hebilock_result hebilock_change_frequency(uint32_t frequency_khz, hebilock_change *change)
{
    struct hebilock_plan plan;
    uint16_t ratio;
    uint16_t status;
    hebilock_result result = hebilock_frequency_plan(frequency_khz, &plan);

    if (result != HEBILOCK_OK)
        return result;
    result = hebilock_check_lock();
    if (result != HEBILOCK_OK)
        return result;
    if (read_register(HEBILOCK_RATIO_ADDRESS, &ratio) != HEBILOCK_OK)
        return HEBILOCK_ERROR_BUS;

    /* new start for another M or from integer mode */
    if (field(ratio, HEBILOCK_RATIO_CODE_MASK, HEBILOCK_RATIO_CODE_LSB) != plan.ratio - HEBILOCK_RATIO_MIN ||
        field(ratio, HEBILOCK_RATIO_MODE_MASK, HEBILOCK_RATIO_MODE_LSB) != HEBILOCK_MODE_FRACTIONAL) {
        *change = HEBILOCK_CHANGE_CALIBRATED;
        result = hebilock_set_frequency(frequency_khz);
        if (result == HEBILOCK_OK)
            result = hebilock_start();
        if (result == HEBILOCK_OK)
            result = hebilock_wait_lock(HEBILOCK_FRACTIONAL_LOCK_LIMIT_CYCLES);
        return result;
    }

    /*
     * Read the state right after the write to tell a fraction kept in place (acquire) from a new
     * calibration, because the status bits of both outcomes hold until the next start.
     */
    result = write_verified(HEBILOCK_FRACTION_ADDRESS, (uint16_t)(plan.fraction << HEBILOCK_FRACTION_VALUE_LSB));
    if (result == HEBILOCK_OK)
        result = read_register(HEBILOCK_STATUS_ADDRESS, &status);
    if (result != HEBILOCK_OK)
        return result;
    *change = field(status, HEBILOCK_STATUS_STATE_MASK, HEBILOCK_STATUS_STATE_LSB) == HEBILOCK_STATUS_STATE_ACQUIRE
                  ? HEBILOCK_CHANGE_IN_PLACE
                  : HEBILOCK_CHANGE_CALIBRATED;
    return hebilock_wait_lock(HEBILOCK_FRACTIONAL_LOCK_LIMIT_CYCLES);
}

const char *hebilock_result_name(hebilock_result result)
{
    switch (result) {
    case HEBILOCK_OK:
        return "ok";
    case HEBILOCK_ERROR_RATIO:
        return "ratio";
    case HEBILOCK_ERROR_BUS:
        return "bus";
    case HEBILOCK_ERROR_READBACK:
        return "readback";
    case HEBILOCK_ERROR_TIMEOUT:
        return "timeout";
    case HEBILOCK_ERROR_GAIN_IMPLAUSIBLE:
        return "gain_implausible";
    case HEBILOCK_ERROR_OUT_OF_REACH:
        return "out_of_reach";
    case HEBILOCK_ERROR_CALIBRATION:
        return "calibration";
    case HEBILOCK_ERROR_LOCK_LOST:
        return "lock_lost";
    case HEBILOCK_ERROR_NOT_LOCKED:
        return "not_locked";
    case HEBILOCK_ERROR_FREQUENCY:
        return "frequency";
    }
    return "unknown";
}
