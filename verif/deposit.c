/* $deposit_random(scope, seed): random power-up state for every variable under a scope */
#include <stdlib.h>
#include <string.h>
#include <sv_vpi_user.h>

static unsigned long long state;

static unsigned next_bit(void)
{
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (unsigned)(state >> 32) & 1u;
}

static int deposit(vpiHandle variable)
{
    int size = vpi_get(vpiSize, variable);
    char *bits;
    s_vpi_value value;

    if (size <= 0)
        return 0;
    bits = malloc((size_t)size + 1);
    if (bits == NULL)
        return 0;
    for (int i = 0; i < size; i++)
        bits[i] = next_bit() ? '1' : '0';
    bits[size] = '\0';
    value.format = vpiBinStrVal;
    value.value.str = bits;
    vpi_put_value(variable, &value, NULL, vpiNoDelay);
    free(bits);
    return 1;
}

/* Variables of a scope and of the scopes inside it. Functions and tasks are left alone,
   since their variables hold no state between calls. */
static int walk(vpiHandle scope)
{
    static const int variable_types[] = {vpiReg, vpiIntegerVar, vpiIntVar, vpiBitVar};
    vpiHandle items, item, elements, element;
    int count = 0;

    for (size_t k = 0; k < sizeof variable_types / sizeof variable_types[0]; k++) {
        items = vpi_iterate(variable_types[k], scope);
        while (items != NULL && (item = vpi_scan(items)) != NULL)
            count += deposit(item);
    }

    /* Icarus lists an unpacked array as a memory of words */
    items = vpi_iterate(vpiMemory, scope);
    while (items != NULL && (item = vpi_scan(items)) != NULL) {
        elements = vpi_iterate(vpiMemoryWord, item);
        while (elements != NULL && (element = vpi_scan(elements)) != NULL)
            count += deposit(element);
    }

    items = vpi_iterate(vpiInternalScope, scope);
    while (items != NULL && (item = vpi_scan(items)) != NULL) {
        int type = vpi_get(vpiType, item);
        if (type != vpiFunction && type != vpiTask)
            count += walk(item);
    }
    return count;
}

static PLI_INT32 deposit_random(PLI_BYTE8 *unused)
{
    vpiHandle call = vpi_handle(vpiSysTfCall, NULL);
    vpiHandle arguments = vpi_iterate(vpiArgument, call);
    vpiHandle scope, seed;
    s_vpi_value value;
    int count;

    (void)unused;
    scope = arguments ? vpi_scan(arguments) : NULL;
    seed = scope ? vpi_scan(arguments) : NULL;
    if (scope == NULL || seed == NULL) {
        vpi_printf("$deposit_random needs a scope and a seed\n");
        vpi_control(vpiFinish, 1);
        return 0;
    }
    vpi_free_object(arguments);

    value.format = vpiIntVal;
    vpi_get_value(seed, &value);
    state = 0x9E3779B97F4A7C15ull ^ (unsigned long long)(unsigned)value.value.integer;
    for (int i = 0; i < 16; i++)
        next_bit();

    count = walk(scope);
    vpi_printf("deposited_variables = %d\n", count);
    return 0;
}

static void register_deposit(void)
{
    s_vpi_systf_data task;

    memset(&task, 0, sizeof task);
    task.type = vpiSysTask;
    task.tfname = "$deposit_random";
    task.calltf = deposit_random;
    vpi_register_systf(&task);
}

void (*vlog_startup_routines[])(void) = {register_deposit, NULL};
