/* nuthatch-driver link training */
#ifndef NH_TRAIN_H
#define NH_TRAIN_H

#include <stdint.h>

/* register addresses */
#define NH_REG_ID 0x0u
#define NH_REG_CTRL 0x1u
#define NH_REG_STATUS 0x2u
#define NH_REG_CAL 0x3u
#define NH_REG_MODE0 0x4u
#define NH_REG_MODE1 0x5u
#define NH_REG_TIMING 0x6u

/* CTRL bits */
#define NH_CTRL_START 0x1u
#define NH_CTRL_PRBS_EN 0x2u
#define NH_CTRL_APPLY 0x4u

/* STATUS bits */
#define NH_STATUS_BUSY 0x1u
#define NH_STATUS_CAL_DONE 0x2u
#define NH_STATUS_CAL_FAIL 0x4u
#define NH_STATUS_TIMEOUT 0x8u
#define NH_STATUS_RANGE_END 0x10u

/* slice mode codes, two bits a slice */
#define NH_MODE_OFF 0u
#define NH_MODE_PRE 1u
#define NH_MODE_MAIN 2u
#define NH_MODE_POST 3u

#define NH_SLICES 12

typedef uint32_t (*nh_read_fn)(void *context, uint32_t address);
typedef void (*nh_write_fn)(void *context, uint32_t address, uint32_t value);

/* Far-end eye report for the setting now applied: NH_EYE_OPEN with the height in mV,
   NH_EYE_CLOSED when the far end finds no opening at its error rate, any other value when
   it has no report. */
#define NH_EYE_OPEN 0
#define NH_EYE_CLOSED 1
typedef int (*nh_eye_fn)(void *context, double *height_mv);

enum nh_train_status {
    NH_TRAIN_OK = 0,
    NH_TRAIN_CAL_FAIL = -1,
    NH_TRAIN_TIMEOUT = -2,
    NH_TRAIN_BAD_EYE = -3,
    NH_TRAIN_NO_REPORT = -4,
    NH_TRAIN_BAD_ARGUMENT = -5,
    NH_TRAIN_NO_EYE = -6
};

struct nh_train_limits {
    double swing_mv;      /* tallest believable eye */
    uint32_t poll_limit;  /* STATUS reads before bring-up gives up */
};

struct nh_train_result {
    int main;
    int post;
    int pre;
    double eye_mv;
    uint32_t mode0;
    uint32_t mode1;
    int settings_tried;
};

/* Slices 0 up take main, then post, then pre; the rest are off. */
void nh_train_modes(int main, int post, int pre, uint32_t *mode0, uint32_t *mode1);

/* Bring-up from reset, then the sweep of post 0 to 10 and pre 0 to 3 with at least one
   main. Returns NH_TRAIN_OK with the tallest eye's setting applied, or a negative
   status with no setting chosen. A failed bring-up writes no mode; an error in the sweep,
   or a sweep in which every eye is closed, applies every slice off. */
int nh_train(void *context, nh_read_fn read, nh_write_fn write, nh_eye_fn eye,
             const struct nh_train_limits *limits, struct nh_train_result *result);

const char *nh_train_status_name(int status);

#endif
