/* -----------------------------------------------------------------------------
 * kfc_bringup.c   cold start and health check of the ADPLL
 * ---------------------------------------------------------------------------*/

#include "kfc_bringup.h"

/* The sticky error bits are checked first, because a failed band search or
 * trim leaves lock low for good and a poll loop would only time out. */
static int error_code(unsigned error)
{
    if (error & KFC_ERROR_BAND_ABOVE)  return KFC_ERR_BAND_ABOVE;
    if (error & KFC_ERROR_BAND_BELOW)  return KFC_ERR_BAND_BELOW;
    if (error & KFC_ERROR_CALIBRATION) return KFC_ERR_CALIBRATION;
    if (error & KFC_ERROR_REF_LOST)    return KFC_ERR_REF_LOST;
    if (error & KFC_ERROR_TRIM_FAILED) return KFC_ERR_TRIM_FAILED;
    return KFC_OK;
}

int kfc_bringup(unsigned fcw)
{
    unsigned ctrl;
    unsigned status;
    unsigned poll;
    int      code;

    /* Program and start */
    ctrl = KFC_CTRL_ENABLE | KFC_CTRL_TRIM_ENABLE | KFC_CTRL_HOP_ENABLE;
    if (kfc_bus_write(KFC_ERROR, KFC_ERROR_ALL) != 0)
        return KFC_ERR_BUS;
    if (kfc_bus_write(KFC_FCW, fcw & 0x3fu) != 0)
        return KFC_ERR_BUS;
    if (kfc_bus_write(KFC_CTRL, ctrl | KFC_CTRL_START) != 0)
        return KFC_ERR_BUS;

    /* Wait for lock */
    for (poll = 0; poll < KFC_POLL_LIMIT; poll++) {
        kfc_wait_ns(KFC_POLL_NS);
        code = error_code(kfc_bus_read(KFC_ERROR));
        if (code != KFC_OK)
            return code;
        status = kfc_bus_read(KFC_STATUS);
        if (status & KFC_STATUS_REF_LOST)
            return KFC_ERR_REF_LOST;
        if (status & KFC_STATUS_LOCK)
            return KFC_OK;
    }
    return KFC_ERR_TIMEOUT;
}

/* Reads only, so it also answers while the reference is stopped. */
int kfc_check(void)
{
    unsigned status;
    int      code;

    status = kfc_bus_read(KFC_STATUS);
    if (status & KFC_STATUS_REF_LOST)
        return KFC_ERR_REF_LOST;
    code = error_code(kfc_bus_read(KFC_ERROR));
    if (code != KFC_OK)
        return code;
    if (!(status & KFC_STATUS_LOCK))
        return KFC_ERR_TIMEOUT;
    return KFC_OK;
}

const char *kfc_error_name(int code)
{
    switch (code) {
    case KFC_OK:              return "ok";
    case KFC_ERR_BAND_ABOVE:  return "band above";
    case KFC_ERR_BAND_BELOW:  return "band below";
    case KFC_ERR_TRIM_FAILED: return "trim failed";
    case KFC_ERR_REF_LOST:    return "reference lost";
    case KFC_ERR_TIMEOUT:     return "time-out";
    case KFC_ERR_BUS:         return "bus write not taken";
    case KFC_ERR_CALIBRATION: return "calibration failed";
    default:                  return "unknown";
    }
}
