/* -----------------------------------------------------------------------------
 * kfc_bringup.h   register map and bring-up of kelforwardclock
 * ---------------------------------------------------------------------------*/

#ifndef KFC_BRINGUP_H
#define KFC_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

/* -----------------------------------------------------------------------------
 * Registers
 * ---------------------------------------------------------------------------*/

#define KFC_CTRL     0u
#define KFC_FCW      1u
#define KFC_STATUS   2u
#define KFC_ERROR    3u
#define KFC_COARSE   4u
#define KFC_TUNE     5u
#define KFC_GAIN     6u
#define KFC_KFINE    7u
#define KFC_TRIM     8u
#define KFC_LOCKCFG  9u
#define KFC_PHSTEP   10u

/* CTRL */
#define KFC_CTRL_ENABLE       0x0001u
#define KFC_CTRL_START        0x0002u
#define KFC_CTRL_MANUAL       0x0004u
#define KFC_CTRL_TRIM_ENABLE  0x0008u
#define KFC_CTRL_HOLD_GAINS   0x0010u
#define KFC_CTRL_HOP_ENABLE   0x0020u

/* STATUS */
#define KFC_STATUS_LOCK          0x0001u
#define KFC_STATUS_LOSS_OF_LOCK  0x0002u
#define KFC_STATUS_REF_LOST      0x0004u
#define KFC_STATUS_TRIM_DONE     0x0008u
#define KFC_STATUS_STATE_SHIFT   4u
#define KFC_STATUS_STATE_MASK    0x00f0u

/* ERROR, sticky, cleared by writing ones */
#define KFC_ERROR_BAND_ABOVE   0x0001u
#define KFC_ERROR_BAND_BELOW   0x0002u
#define KFC_ERROR_TRIM_FAILED  0x0004u
#define KFC_ERROR_REF_LOST     0x0008u
#define KFC_ERROR_CALIBRATION  0x0010u
#define KFC_ERROR_ALL          0x001fu

#define KFC_FCW_MIN  14u
#define KFC_FCW_MAX  18u

/* -----------------------------------------------------------------------------
 * Return codes
 * ---------------------------------------------------------------------------*/

#define KFC_OK                0
#define KFC_ERR_BAND_ABOVE   -1
#define KFC_ERR_BAND_BELOW   -2
#define KFC_ERR_TRIM_FAILED  -3
#define KFC_ERR_REF_LOST     -4
#define KFC_ERR_TIMEOUT      -5
#define KFC_ERR_BUS          -6
#define KFC_ERR_CALIBRATION  -7

/* Polls of STATUS before kfc_bringup gives up, one every KFC_POLL_NS. The
 * third acquisition time-out ends calibration about 6.2 us after the start,
 * and the polls run on to 12 us so that its error code is read. */
#define KFC_POLL_LIMIT  600u
#define KFC_POLL_NS     20u

/* -----------------------------------------------------------------------------
 * Platform, provided by the system or the simulation harness
 * ---------------------------------------------------------------------------*/

/* Returns 0 once the write is taken, non-zero if the bus did not take it. */
int      kfc_bus_write(unsigned address, unsigned data);
unsigned kfc_bus_read(unsigned address);
void     kfc_wait_ns(unsigned nanoseconds);

/* -----------------------------------------------------------------------------
 * Bring-up
 * ---------------------------------------------------------------------------*/

int         kfc_bringup(unsigned fcw);
int         kfc_check(void);
const char *kfc_error_name(int code);

#ifdef __cplusplus
}
#endif

#endif
