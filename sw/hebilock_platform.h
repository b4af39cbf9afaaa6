#ifndef HEBILOCK_PLATFORM_H
#define HEBILOCK_PLATFORM_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/*
 * Each platform implements these three for its bus. The address is the byte offset of a 16-bit
 * register from the block's base. The accesses return 0, or non-zero when the bus reported an
 * error (pslverr). On a chip they are MMIO accesses and a counted delay on the reference clock.
 */
int hebilock_platform_read16(uint16_t address, uint16_t *value);
int hebilock_platform_write16(uint16_t address, uint16_t value);
void hebilock_platform_wait_cycles(uint32_t cycles);

#ifdef __cplusplus
}
#endif

#endif
