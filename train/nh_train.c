/* nuthatch-driver link training */
#include "nh_train.h"

#include <math.h>
#include <stddef.h>

#define MAX_POST 10
#define MAX_PRE 3

void nh_train_modes(int main, int post, int pre, uint32_t *mode0, uint32_t *mode1)
{
    uint32_t word = 0;
    int slice = 0;
    int count;

    /* Fill slices in order: main, post, pre, off */
    for (count = 0; count < main && slice < NH_SLICES; count++, slice++)
        word |= (uint32_t)NH_MODE_MAIN << (2 * slice);
    for (count = 0; count < post && slice < NH_SLICES; count++, slice++)
        word |= (uint32_t)NH_MODE_POST << (2 * slice);
    for (count = 0; count < pre && slice < NH_SLICES; count++, slice++)
        word |= (uint32_t)NH_MODE_PRE << (2 * slice);

    /* Split the word at slice 8 */
    if (mode0 != NULL)
        *mode0 = word & 0xFFFFu;
    if (mode1 != NULL)
        *mode1 = (word >> 16) & 0xFFu;
}

static void apply_modes(void *context, nh_write_fn write, uint32_t ctrl, uint32_t mode0,
                        uint32_t mode1)
{
    write(context, NH_REG_MODE0, mode0);
    write(context, NH_REG_MODE1, mode1);
    write(context, NH_REG_CTRL, ctrl | NH_CTRL_APPLY);
}

static int bring_up(void *context, nh_read_fn read, nh_write_fn write, uint32_t ctrl,
                    uint32_t poll_limit)
{
    uint32_t polls;

    write(context, NH_REG_CTRL, ctrl | NH_CTRL_START);

    /* Poll STATUS until the sequencer settles */
    for (polls = 0; polls < poll_limit; polls++) {
        uint32_t status = read(context, NH_REG_STATUS);

        /* A time-out raises CAL_FAIL too, so test TIMEOUT first */
        if (status & NH_STATUS_TIMEOUT)
            return NH_TRAIN_TIMEOUT;
        if (status & NH_STATUS_CAL_FAIL)
            return NH_TRAIN_CAL_FAIL;
        if ((status & NH_STATUS_CAL_DONE) && !(status & NH_STATUS_BUSY))
            return NH_TRAIN_OK;
    }
    return NH_TRAIN_TIMEOUT;
}

static int better(double eye_mv, int deemph, const struct nh_train_result *best)
{
    if (eye_mv != best->eye_mv)
        return eye_mv > best->eye_mv;
    return deemph < best->post + best->pre;
}

int nh_train(void *context, nh_read_fn read, nh_write_fn write, nh_eye_fn eye,
             const struct nh_train_limits *limits, struct nh_train_result *result)
{
    struct nh_train_result best = {0};
    uint32_t ctrl;
    int tried = 0;
    int chosen = 0;
    int status;
    int post;
    int pre;

    if (result != NULL) {
        struct nh_train_result empty = {0};
        *result = empty;
    }
    if (read == NULL || write == NULL || eye == NULL || limits == NULL || result == NULL)
        return NH_TRAIN_BAD_ARGUMENT;
    if (!(limits->swing_mv > 0.0) || limits->poll_limit == 0)
        return NH_TRAIN_BAD_ARGUMENT;

    /* Keep PRBS_EN as it stands in every CTRL write */
    ctrl = read(context, NH_REG_CTRL) & NH_CTRL_PRBS_EN;

    status = bring_up(context, read, write, ctrl, limits->poll_limit);
    if (status != NH_TRAIN_OK)
        return status;

    /* Sweep post and pre, the rest of the slices main */
    for (pre = 0; pre <= MAX_PRE; pre++) {
        for (post = 0; post <= MAX_POST; post++) {
            int main = NH_SLICES - post - pre;
            uint32_t mode0;
            uint32_t mode1;
            double height = 0.0;
            int report;

            if (main < 1)
                continue;
            nh_train_modes(main, post, pre, &mode0, &mode1);
            apply_modes(context, write, ctrl, mode0, mode1);
            tried++;

            /* Turn every slice off on a bad report, so no unchosen setting stays applied */
            report = eye(context, &height);
            status = NH_TRAIN_OK;
            if (report != NH_EYE_OPEN && report != NH_EYE_CLOSED)
                status = NH_TRAIN_NO_REPORT;
            else if (report == NH_EYE_OPEN
                     && (!isfinite(height) || height <= 0.0 || height > limits->swing_mv))
                status = NH_TRAIN_BAD_EYE;
            if (status != NH_TRAIN_OK) {
                apply_modes(context, write, ctrl, 0, 0);
                result->settings_tried = tried;
                return status;
            }

            if (report == NH_EYE_CLOSED)
                continue;
            if (!chosen || better(height, post + pre, &best)) {
                chosen = 1;
                best.main = main;
                best.post = post;
                best.pre = pre;
                best.eye_mv = height;
                best.mode0 = mode0;
                best.mode1 = mode1;
            }
        }
    }

    if (!chosen) {
        apply_modes(context, write, ctrl, 0, 0);
        result->settings_tried = tried;
        return NH_TRAIN_NO_EYE;
    }

    apply_modes(context, write, ctrl, best.mode0, best.mode1);
    best.settings_tried = tried;
    *result = best;
    return NH_TRAIN_OK;
}

const char *nh_train_status_name(int status)
{
    switch (status) {
    case NH_TRAIN_OK:
        return "ok";
    case NH_TRAIN_CAL_FAIL:
        return "calibration failed";
    case NH_TRAIN_TIMEOUT:
        return "calibration timed out";
    case NH_TRAIN_BAD_EYE:
        return "eye report out of range";
    case NH_TRAIN_NO_REPORT:
        return "no eye report";
    case NH_TRAIN_BAD_ARGUMENT:
        return "bad argument";
    case NH_TRAIN_NO_EYE:
        return "every eye closed";
    default:
        return "unknown status";
    }
}
