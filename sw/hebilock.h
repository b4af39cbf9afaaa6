#ifndef HEBILOCK_H
#define HEBILOCK_H

#include <stdint.h>

#include "hebilock_registers.h"

#ifdef __cplusplus
extern "C" {
#endif

typedef enum {
    HEBILOCK_OK = 0,
    HEBILOCK_ERROR_RATIO = 1,
    HEBILOCK_ERROR_BUS = 2,
    HEBILOCK_ERROR_READBACK = 3,
    HEBILOCK_ERROR_TIMEOUT = 4,
    HEBILOCK_ERROR_GAIN_IMPLAUSIBLE = 5,
    HEBILOCK_ERROR_OUT_OF_REACH = 6,
    HEBILOCK_ERROR_CALIBRATION = 7,
    HEBILOCK_ERROR_LOCK_LOST = 8,
    HEBILOCK_ERROR_NOT_LOCKED = 9,
    HEBILOCK_ERROR_FREQUENCY = 10
} hebilock_result;

#define HEBILOCK_RATIO_CODE_MAX 4u

/* frequency plan, f_out = 2*(M + F/65536)*f_ref */
#define HEBILOCK_REFERENCE_KHZ 250000u
#define HEBILOCK_FREQUENCY_MIN_KHZ 4000000u
#define HEBILOCK_FREQUENCY_MAX_KHZ 6000000u
#define HEBILOCK_RATIO_MIN 8u
#define HEBILOCK_FRACTION_BITS 16u

/* The last v_mid step lasts until the trim's division and table search are done. */
#define HEBILOCK_TRIM_CYCLES 45u

/* a count window with its opening and read cycles */
#define HEBILOCK_WINDOW_EXTRA_CYCLES (1u + HEBILOCK_COUNT_READ_CYCLES)
#define HEBILOCK_LOCK_WINDOW_CYCLES (HEBILOCK_LOCK_COUNT_CYCLES + HEBILOCK_WINDOW_EXTRA_CYCLES + 1u)

/* start to release, 566 cycles */
#define HEBILOCK_RELEASE_CYCLES                                                                  \
    (HEBILOCK_BIAS_CYCLES + HEBILOCK_FORCE_MID_CYCLES +                                          \
     6u * (HEBILOCK_SEARCH_SETTLE_CYCLES + HEBILOCK_SEARCH_COUNT_CYCLES + HEBILOCK_WINDOW_EXTRA_CYCLES) + \
     2u * (HEBILOCK_GAIN_SETTLE_CYCLES + HEBILOCK_GAIN_COUNT_CYCLES + HEBILOCK_WINDOW_EXTRA_CYCLES) + \
     HEBILOCK_TRIM_CYCLES)

/*
 * The logic decides within the acquisition limit after release. Three more lock windows cover the
 * start write and the polling, 1394 cycles in all.
 */
#define HEBILOCK_LOCK_LIMIT_CYCLES \
    (HEBILOCK_RELEASE_CYCLES + (HEBILOCK_ACQUIRE_WINDOWS + 3u) * HEBILOCK_LOCK_WINDOW_CYCLES)

/*
 * A fractional lock window waits up to WINDOW_WAIT_CYCLES and one more for its sum of divide values,
 * 1785 cycles in all.
 */
#define HEBILOCK_FRACTIONAL_WINDOW_CYCLES (HEBILOCK_LOCK_WINDOW_CYCLES + HEBILOCK_WINDOW_WAIT_CYCLES + 1u)
#define HEBILOCK_FRACTIONAL_LOCK_LIMIT_CYCLES \
    (HEBILOCK_RELEASE_CYCLES + (HEBILOCK_ACQUIRE_WINDOWS + 3u) * HEBILOCK_FRACTIONAL_WINDOW_CYCLES)

#define HEBILOCK_POLL_CYCLES 16u

/* values of the ratio register's mode field */
#define HEBILOCK_MODE_INTEGER 0u
#define HEBILOCK_MODE_FRACTIONAL 1u

/* how the logic took a change of F while locked */
typedef enum {
    HEBILOCK_CHANGE_IN_PLACE = 0,
    HEBILOCK_CHANGE_CALIBRATED = 1
} hebilock_change;

struct hebilock_plan {
    unsigned ratio;
    unsigned fraction;
};

struct hebilock_config {
    uint16_t pump_table[HEBILOCK_PUMP_TABLE_COUNT];
    uint16_t trim_constant;
    uint8_t gain_curvature;
};

struct hebilock_status {
    unsigned locked;
    unsigned lock_lost;
    unsigned calibration_failed;
    unsigned busy;
    unsigned gain_implausible;
    unsigned out_of_reach;
    unsigned value_out_of_range;
    unsigned fraction_kept;
    unsigned fraction_recalibrated;
    unsigned state;
    unsigned ratio_code;
    unsigned fraction;
    unsigned mode;
    unsigned band;
    unsigned icp;
    uint16_t band_count;
    uint16_t gain_low_count;
    uint16_t gain_high_count;
    uint16_t lock_count;
};

void hebilock_default_config(struct hebilock_config *config);
hebilock_result hebilock_power_up(const struct hebilock_config *config);
hebilock_result hebilock_set_ratio(unsigned ratio_code);
hebilock_result hebilock_start(void);
hebilock_result hebilock_wait_lock(uint32_t limit_cycles);
hebilock_result hebilock_read_status(struct hebilock_status *status);
hebilock_result hebilock_check_lock(void);
hebilock_result hebilock_bring_up(const struct hebilock_config *config, unsigned ratio_code);
hebilock_result hebilock_frequency_plan(uint32_t frequency_khz, struct hebilock_plan *plan);
hebilock_result hebilock_set_frequency(uint32_t frequency_khz);
hebilock_result hebilock_bring_up_frequency(const struct hebilock_config *config, uint32_t frequency_khz);
hebilock_result hebilock_change_frequency(uint32_t frequency_khz, hebilock_change *change);
const char *hebilock_result_name(hebilock_result result);

#ifdef __cplusplus
}
#endif

#endif
