/* pinclock_bringup.h: the bring-up routine of pinclock (pinclock: architecture, section Model,
 * bring-up). It reaches the chip only through the port functions the caller gives it, so the same
 * routine runs on a board and against the RTL and the model in Verilator (sw/harness.cpp). */
#ifndef PINCLOCK_BRINGUP_H
#define PINCLOCK_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

struct pinclock_port {
    void (*write)(void *ctx, uint8_t addr, uint8_t data);   /* one serial write frame */
    uint8_t (*read)(void *ctx, uint8_t addr);               /* one serial read frame */
    void (*wait_ns)(void *ctx, uint32_t ns);                /* let time pass */
    void *ctx;
};

struct pinclock_result {
    uint8_t id;
    uint8_t band, fing;           /* the codes at the pins after the sequence */
    uint8_t status, status2;      /* the last STATUS and STATUS2 read */
    int locked;                   /* STATUS.lock at the end */
    int polls;                    /* STATUS2 reads while busy, over every try */
    int tries;                    /* sequences started (a fail_bias starts another) */
};

enum pinclock_outcome {
    PINCLOCK_LOCKED = 0,          /* locked, no failure flag */
    PINCLOCK_BAD_ID = 1,          /* ID is not PINCLOCK_ID_VALUE */
    PINCLOCK_FAILED = 2,          /* a failure flag (fail_amp, fail_band, fail_lock, fail_bias) */
    PINCLOCK_TIMEOUT = 3          /* still busy after the bounded poll */
};

/* Start both calibrations and the loop, poll until the sequence ends (bounded), and read the codes
 * and the flags. CTRL's options (auto_recal, amp_track) are ORed into the start write. */
enum pinclock_outcome pinclock_bringup(const struct pinclock_port *port, uint8_t options,
                                       struct pinclock_result *result);

/* Poll STATUS for a loss of lock for at most us microseconds; 1 when lol is set. */
int pinclock_watch_lol(const struct pinclock_port *port, uint32_t us, struct pinclock_result *result);

#ifdef __cplusplus
}
#endif

#endif /* PINCLOCK_BRINGUP_H */
