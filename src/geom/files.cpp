#include "geom/files.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>

namespace indels::geom {

namespace {

namespace fs = std::filesystem;

std::string system_reason(int error) { return std::strerror(error); }

std::string not_regular(mode_t mode) {
    std::string kind = "a special file";
    if (S_ISDIR(mode)) {
        kind = "a directory";
    } else if (S_ISCHR(mode)) {
        kind = "a character device";
    } else if (S_ISBLK(mode)) {
        kind = "a block device";
    } else if (S_ISFIFO(mode)) {
        kind = "a pipe";
    } else if (S_ISSOCK(mode)) {
        kind = "a socket";
    }
    return "is " + kind + ", not a regular file";
}

fs::path normal_form(const std::string& path) {
    std::error_code error;
    fs::path result = fs::weakly_canonical(path, error);
    return error ? fs::path(path).lexically_normal() : result;
}

struct Target {
    std::string path;  // as given, for messages
    std::string real;  // after links
    std::string partial;
    std::optional<std::string> previous;  // to restore after a failed move
};

void check_folder(const std::string& path) {
    fs::path folder = fs::path(path).parent_path();
    if (folder.empty()) {
        folder = ".";
    }
    struct stat status {};
    if (::stat(folder.c_str(), &status) != 0) {
        if (errno == ENOENT || errno == ENOTDIR) {
            throw FileError(path + ": the folder " + folder.string() + " does not exist");
        }
        throw FileError(path + ": " + folder.string() + ": " + system_reason(errno));
    }
    if (!S_ISDIR(status.st_mode)) {
        throw FileError(path + ": " + folder.string() + " is not a folder");
    }
}

// A partial file that a killed run left is removed before writing, unless it is a folder.
void check_partial(const Target& target) {
    struct stat status {};
    if (::lstat(target.partial.c_str(), &status) == 0 && S_ISDIR(status.st_mode)) {
        throw FileError(target.path + ": " + target.partial + ", where the output is written first, is a directory");
    }
}

Target resolve(const std::string& path) {
    Target target{path, path, "", std::nullopt};
    struct stat link {};
    if (::lstat(path.c_str(), &link) != 0) {
        if (errno != ENOENT && errno != ENOTDIR) {
            throw FileError(path + ": " + system_reason(errno));
        }
        check_folder(path);
    } else {
        struct stat status {};
        if (::stat(path.c_str(), &status) != 0) {
            throw FileError(path + ": is a link that leads nowhere: " + system_reason(errno));
        }
        if (!S_ISREG(status.st_mode)) {
            throw FileError(path + ": " + not_regular(status.st_mode));
        }
        target.real = fs::canonical(path).string();
        std::string reason;
        target.previous = read_file(target.real, reason);
        if (!target.previous) {
            throw FileError(path + ": cannot read the earlier file: " + reason);
        }
    }
    target.partial = target.real + ".partial";
    check_partial(target);
    return target;
}

std::vector<Target> resolve_all(const std::vector<std::string>& paths) {
    std::vector<Target> targets;
    for (const std::string& path : paths) {
        targets.push_back(resolve(path));
        for (std::size_t i = 0; i + 1 < targets.size(); ++i) {
            if (normal_form(targets[i].real) == normal_form(targets.back().real)) {
                throw FileError(path + ": the same file as the output " + targets[i].path);
            }
        }
    }
    return targets;
}

// Removes a partial file that a killed run left, so that a link there is never followed.
void write_partial(const Target& target, const std::string& bytes) {
    if (::unlink(target.partial.c_str()) != 0 && errno != ENOENT) {
        throw FileError(target.path + ": cannot remove the leftover " + target.partial + ": " +
                        system_reason(errno));
    }
    int descriptor = ::open(target.partial.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_NOFOLLOW | O_CLOEXEC, 0666);
    if (descriptor < 0) {
        throw FileError(target.path + ": cannot open for writing: " + system_reason(errno));
    }
    const char* data = bytes.data();
    std::size_t left = bytes.size();
    while (left > 0) {
        ssize_t written = ::write(descriptor, data, left);
        if (written < 0 && errno == EINTR) {
            continue;
        }
        if (written < 0) {
            int error = errno;
            ::close(descriptor);
            ::unlink(target.partial.c_str());
            throw FileError(target.path + ": write failed: " + system_reason(error));
        }
        data += written;
        left -= static_cast<std::size_t>(written);
    }
    if (::close(descriptor) != 0) {
        int error = errno;
        ::unlink(target.partial.c_str());
        throw FileError(target.path + ": write failed: " + system_reason(error));
    }
}

void move_into_place(const Target& target) {
    if (std::rename(target.partial.c_str(), target.real.c_str()) != 0) {
        throw FileError(target.path + ": cannot move the finished file into place: " +
                        system_reason(errno));
    }
}

// Puts back what the moves before a failed one replaced, and says what could not be.
std::string restore(const std::vector<Target>& moved) {
    std::string failures;
    for (const Target& target : moved) {
        try {
            if (target.previous) {
                write_partial(target, *target.previous);
                move_into_place(target);
            } else if (::unlink(target.real.c_str()) != 0) {
                throw FileError(target.path + ": " + system_reason(errno));
            }
        } catch (const FileError& error) {
            failures += "; not restored, " + std::string(error.what());
        }
    }
    return failures;
}

}  // namespace

void check_outputs(const std::vector<std::string>& paths) { resolve_all(paths); }

std::string link_target(const std::string& path) {
    fs::path target = path;
    std::error_code error;
    // Stops after as many links as the kernel follows, where stat gives ELOOP.
    for (int links = 0; links < 40 && fs::is_symlink(target, error); ++links) {
        fs::path next = fs::read_symlink(target, error);
        if (error) {
            break;
        }
        target = next.is_absolute() ? next : target.parent_path() / next;
    }
    return target.string();
}

void write_files(const std::vector<OutputFile>& files) {
    std::vector<std::string> paths;
    for (const OutputFile& file : files) {
        paths.push_back(file.path);
    }
    std::vector<Target> targets = resolve_all(paths);

    // WRITE
    std::size_t written = 0;
    try {
        for (; written < targets.size(); ++written) {
            write_partial(targets[written], files[written].bytes);
        }
    } catch (const FileError&) {
        for (std::size_t i = 0; i < written; ++i) {
            ::unlink(targets[i].partial.c_str());
        }
        throw;
    }

    // MOVE
    for (std::size_t i = 0; i < targets.size(); ++i) {
        try {
            move_into_place(targets[i]);
        } catch (const FileError& error) {
            for (std::size_t j = i; j < targets.size(); ++j) {
                ::unlink(targets[j].partial.c_str());
            }
            std::vector<Target> moved(targets.begin(), targets.begin() + static_cast<long>(i));
            throw FileError(error.what() + restore(moved));
        }
    }
}

void write_file(const std::string& path, const std::string& bytes) { write_files({{path, bytes}}); }

std::optional<std::string> read_file(const std::string& path, std::string& reason) {
    // Opens without blocking, so that a pipe is refused rather than waited on.
    int descriptor = ::open(path.c_str(), O_RDONLY | O_NONBLOCK | O_CLOEXEC);
    if (descriptor < 0) {
        reason = system_reason(errno);
        return std::nullopt;
    }
    struct stat status {};
    if (::fstat(descriptor, &status) != 0) {
        reason = system_reason(errno);
        ::close(descriptor);
        return std::nullopt;
    }
    if (!S_ISREG(status.st_mode)) {
        reason = "it " + not_regular(status.st_mode);
        ::close(descriptor);
        return std::nullopt;
    }
    std::string text;
    char buffer[65536];
    while (true) {
        ssize_t count = ::read(descriptor, buffer, sizeof buffer);
        if (count < 0 && errno == EINTR) {
            continue;
        }
        if (count < 0) {
            reason = system_reason(errno);
            ::close(descriptor);
            return std::nullopt;
        }
        if (count == 0) {
            break;
        }
        text.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(descriptor);
    return text;
}

}  // namespace indels::geom
