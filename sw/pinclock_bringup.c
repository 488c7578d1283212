/* pinclock_bringup.c: the bring-up routine (pinclock: architecture, section Model, bring-up; the
 * register map is sw/pinclock_regs.h). */
#include "pinclock_bringup.h"
#include "pinclock_regs.h"

#define POLL_NS        1000u      /* one STATUS2 read a microsecond (a read frame takes 3.6 us at 5 MHz) */
#define POLL_MAX       200u       /* at most 200 reads a try: over 0.9 ms, beyond every step's time-out */
#define BIAS_TRIES     10u        /* a fail_bias (references not ready after power-up) starts again */
#define BIAS_WAIT_NS   10000u     /* after a fail_bias, 10 us before the next try */

enum pinclock_outcome pinclock_bringup(const struct pinclock_port *port, uint8_t options,
                                       struct pinclock_result *r)
{
    uint32_t polls;
    r->polls = 0;
    r->tries = 0;
    r->id = port->read(port->ctx, PINCLOCK_ID);
    if (r->id != PINCLOCK_ID_VALUE)
        return PINCLOCK_BAD_ID;
    for (;;) {
        /* clear lol, amp_low and busy_write left from before, then start */
        port->write(port->ctx, PINCLOCK_STATUS, PINCLOCK_STATUS_LOL | PINCLOCK_STATUS_AMP_LOW);
        port->write(port->ctx, PINCLOCK_STATUS2, PINCLOCK_STATUS2_BUSY_WRITE);
        port->write(port->ctx, PINCLOCK_CTRL,
                    (uint8_t)(PINCLOCK_CTRL_START | PINCLOCK_CTRL_PLL_EN |
                              (options & (PINCLOCK_CTRL_AUTO_RECAL | PINCLOCK_CTRL_AMP_TRACK))));
        r->tries++;
        for (polls = 0; polls < POLL_MAX; polls++) {
            port->wait_ns(port->ctx, POLL_NS);
            r->status2 = port->read(port->ctx, PINCLOCK_STATUS2);
            r->polls++;
            if (!(r->status2 & PINCLOCK_STATUS2_BUSY))
                break;
        }
        r->status = port->read(port->ctx, PINCLOCK_STATUS);
        if ((r->status & PINCLOCK_STATUS_FAIL_BIAS) && r->tries < (int)BIAS_TRIES) {
            port->wait_ns(port->ctx, BIAS_WAIT_NS);
            continue;
        }
        break;
    }
    r->band = (uint8_t)(port->read(port->ctx, PINCLOCK_BAND) & PINCLOCK_CODE_MASK);
    r->fing = (uint8_t)(port->read(port->ctx, PINCLOCK_FING) & PINCLOCK_CODE_MASK);
    r->locked = (r->status & PINCLOCK_STATUS_LOCK) != 0;
    if (r->status2 & PINCLOCK_STATUS2_BUSY)
        return PINCLOCK_TIMEOUT;
    if (r->status & PINCLOCK_STATUS_FAILS)
        return PINCLOCK_FAILED;
    return r->locked ? PINCLOCK_LOCKED : PINCLOCK_FAILED;
}

int pinclock_watch_lol(const struct pinclock_port *port, uint32_t us, struct pinclock_result *r)
{
    uint32_t waited;
    for (waited = 0; waited < us; waited += POLL_NS / 1000u) {
        port->wait_ns(port->ctx, POLL_NS);
        r->status = port->read(port->ctx, PINCLOCK_STATUS);
        if (r->status & PINCLOCK_STATUS_LOL)
            return 1;
    }
    return 0;
}
