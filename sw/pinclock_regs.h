/* pinclock_regs.h: the register map of pinclock's logic (rtl/pinclock_regs.sv, rtl/pinclock_pkg.sv;
 * the logic's notes, doc/notes/logic.md, give each register, the sequence and its timing).
 *
 * Serial port: SPI mode 0 (sclk idle low, data taken on the rising edge), sclk at most 10 MHz,
 * all pins sampled by the 100 MHz reference clock. A frame is 16 bits, most significant first,
 * while csn is low: bit 15 R/W (1 = read), bits 14..8 the address, bits 7..0 the data. A read
 * returns its data on sdo for the master's rising edges 9 to 16; a write takes effect at the
 * 16th rising edge; a shorter frame does nothing. Hand-written, to match the RTL.
 */
#ifndef PINCLOCK_REGS_H
#define PINCLOCK_REGS_H

#include <stdint.h>

/* ---- frames ---- */
#define PINCLOCK_FRAME_READ          0x8000u
#define PINCLOCK_FRAME(rw, addr, data) \
    ((uint16_t)(((rw) ? PINCLOCK_FRAME_READ : 0u) | (((addr) & 0x7Fu) << 8) | ((data) & 0xFFu)))
#define PINCLOCK_SCLK_MAX_HZ         10000000u

/* ---- addresses ---- */
#define PINCLOCK_ID                  0x00u   /* read only */
#define PINCLOCK_CTRL                0x01u
#define PINCLOCK_BAND                0x02u
#define PINCLOCK_FING                0x03u
#define PINCLOCK_STATUS              0x04u
#define PINCLOCK_CALCFG              0x05u
#define PINCLOCK_STATUS2             0x06u

#define PINCLOCK_ID_VALUE            0x32u   /* N = 32 */

/* ---- CTRL (reset 0x00). While busy a write to CTRL, BAND, FING or CALCFG is ignored and sets
 *      STATUS2.busy_write. ---- */
#define PINCLOCK_CTRL_START          (1u << 0)  /* write 1 (with PLL_EN): run the sequence; reads 0 */
#define PINCLOCK_CTRL_PLL_EN         (1u << 1)  /* 0: regulators off, idle */
#define PINCLOCK_CTRL_MANUAL         (1u << 2)  /* codes from BAND and FING; no calibration */
#define PINCLOCK_CTRL_AUTO_RECAL     (1u << 3)  /* a loss of lock starts the calibration again */
#define PINCLOCK_CTRL_AMP_TRACK      (1u << 4)  /* an amplitude miss while locked steps FING up by one */

/* ---- BAND, FING: bits 3..0. Written: the codes of manual mode (reset: band 8, finger 15).
 *      Read: the codes at the pins (the chosen codes after a calibration). ---- */
#define PINCLOCK_CODE_MASK           0x0Fu

/* ---- STATUS (reset 0x00); lol and amp_low are cleared by writing 1; every flag but lock is
 *      cleared when a sequence starts ---- */
#define PINCLOCK_STATUS_LOCK         (1u << 0)  /* the lock flag */
#define PINCLOCK_STATUS_LOL          (1u << 1)  /* a loss of lock since it was last cleared */
#define PINCLOCK_STATUS_FAIL_AMP     (1u << 2)  /* finger code 15 does not clear the amplitude threshold */
#define PINCLOCK_STATUS_FAIL_BAND    (1u << 3)  /* 3.2 GHz lies beyond band 0 or 15 at the trimmed code */
#define PINCLOCK_STATUS_FAIL_LOCK    (1u << 4)  /* no lock within 4 lock windows of releasing hold */
#define PINCLOCK_STATUS_FAIL_BIAS    (1u << 5)  /* both pgood not seen within 1.5 us; regulators off */
#define PINCLOCK_STATUS_NO_MARGIN    (1u << 6)  /* only code 15 clears: kept at 15 */
#define PINCLOCK_STATUS_AMP_LOW      (1u << 7)  /* the amplitude watch saw amp_ok = 0 while locked */
#define PINCLOCK_STATUS_FAILS        (PINCLOCK_STATUS_FAIL_AMP | PINCLOCK_STATUS_FAIL_BAND | \
                                      PINCLOCK_STATUS_FAIL_LOCK | PINCLOCK_STATUS_FAIL_BIAS)

/* ---- CALCFG (reset 0x00); each field doubles its time for each step ---- */
#define PINCLOCK_CALCFG_SETTLE_SHIFT 0          /* trim settle and oscillator start: 200 ns << k */
#define PINCLOCK_CALCFG_BAND_SHIFT   2          /* band window: 64 cycles << k, target 256 << k */
#define PINCLOCK_CALCFG_LOCK_SHIFT   4          /* lock window: 256 cycles << k, target 1024 << k */
#define PINCLOCK_CALCFG_FIELD_MASK   0x3u
#define PINCLOCK_CALCFG_VALUE(settle, band, lock) \
    ((uint8_t)((((settle) & 3u) << 0) | (((band) & 3u) << 2) | (((lock) & 3u) << 4)))

/* ---- STATUS2 (reset 0x00): the flags that do not fit in STATUS, and the sequencer's step ---- */
#define PINCLOCK_STATUS2_BUSY        (1u << 0)  /* a sequence is running (start to lock or failure) */
#define PINCLOCK_STATUS2_BUSY_WRITE  (1u << 1)  /* a write was ignored while busy; write 1 to clear */
#define PINCLOCK_STATUS2_NO_CLK      (1u << 2)  /* a window saw no divided edge */
#define PINCLOCK_STATUS2_CAL_DONE    (1u << 3)  /* the calibration ended and hold was released */
#define PINCLOCK_STATUS2_STEP(s2)    (((s2) >> 4) & 0x0Fu)

/* ---- the sequencer's steps (STATUS2 bits 7..4) ---- */
enum pinclock_step {
    PINCLOCK_STEP_IDLE     = 0,   /* regulators off, finger 15, hold */
    PINCLOCK_STEP_REG_ON   = 1,   /* regulators on, oscillator at rest, waiting for pgood */
    PINCLOCK_STEP_OSC_ON   = 2,   /* finger 15 from a reference edge */
    PINCLOCK_STEP_SEARCH   = 3,   /* band search at finger 15 */
    PINCLOCK_STEP_TRIM1    = 4,   /* gain trim */
    PINCLOCK_STEP_CHECK1   = 5,   /* band search again at the trimmed code */
    PINCLOCK_STEP_TRIM2    = 6,   /* trim again where the band moved */
    PINCLOCK_STEP_CHECK2   = 7,   /* band checked once more where the code moved */
    PINCLOCK_STEP_ACQUIRE  = 8,   /* hold released, waiting for lock */
    PINCLOCK_STEP_LOCKED   = 9,
    PINCLOCK_STEP_TRACK    = 10,  /* hold released after a loss of lock or a lock time-out */
    PINCLOCK_STEP_FAIL     = 11,  /* fail_amp or fail_band; hold on */
    PINCLOCK_STEP_FAIL_OFF = 12   /* fail_bias; regulators off */
};

/* ---- times (reference cycles of 10 ns), for bounded polling ---- */
#define PINCLOCK_PGOOD_TIMEOUT_NS    1500u
#define PINCLOCK_LOCK_TIMEOUT_NS(lock_k) (4u * 2560u << (lock_k))  /* after hold is released */

#endif /* PINCLOCK_REGS_H */
