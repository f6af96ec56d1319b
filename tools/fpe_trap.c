/* ============================================================================
 * fpe_trap.c : find where a simulation first makes a NaN
 * ============================================================================
 *
 * A diagnostic for ngspice runs that stop with 'timestep too small' on a
 * NaN solution. Preloaded into ngspice, it arms nothing at first, because
 * the operating point makes NaNs of its own that ngspice recovers from. On
 * SIGUSR1 it unmasks the invalid-operation and divide-by-zero exceptions in
 * the interrupted thread's saved state, so the first NaN made after that
 * point raises SIGFPE, which gdb stops on and can trace to its library.
 *
 *   gcc -O2 -shared -fPIC -o build/fpe_trap.so tools/fpe_trap.c
 *   LD_PRELOAD=$PWD/build/fpe_trap.so gdb -batch \
 *       -ex 'handle SIGUSR1 nostop noprint pass' -ex run -ex bt \
 *       --args ngspice -b run.sp
 *   kill -USR1 <ngspice pid>        (once the run is past its operating point)
 *
 * Only the SSE state is changed, which is where x86-64 code does its
 * double arithmetic. Not part of any bench or of CI.
 */
#define _GNU_SOURCE
#include <signal.h>
#include <string.h>
#include <ucontext.h>

#define MXCSR_INVALID_MASK 0x80u
#define MXCSR_ZERODIV_MASK 0x200u

static void unmask_on_return(int sig, siginfo_t *info, void *context)
{
    (void)sig;
    (void)info;
    ucontext_t *state = (ucontext_t *)context;
    if (state->uc_mcontext.fpregs) {
        state->uc_mcontext.fpregs->mxcsr &= ~(MXCSR_INVALID_MASK | MXCSR_ZERODIV_MASK);
    }
}

__attribute__((constructor)) static void install(void)
{
    struct sigaction action;
    memset(&action, 0, sizeof action);
    action.sa_sigaction = unmask_on_return;
    action.sa_flags = SA_SIGINFO | SA_RESTART;
    sigaction(SIGUSR1, &action, 0);
}
